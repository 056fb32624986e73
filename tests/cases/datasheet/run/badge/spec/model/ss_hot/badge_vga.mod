* test case: a model card
.model badge_vga_ss_hot badge_vga
+ k1=2.25
+ aout=8.5
+ pout=3e8
