* test case: a model card
.model badge_vga_tt badge_vga
+ k1=2.5
+ aout=8.5
+ pout=3e8
