* badge_core: the drawn core of BADGE, S1 + S2 + CTL with their level
* shifts, replica masters and steering mirrors.
* o2p - o2m = A1(x) A2(x) (gp - gm), each A about sqrt((1+x)/(1-x+f)).
* o1p, o1m (S1's outputs) and gnp, gnm (CTL's NMOS mirror gates) are ports so
* that the benches probe them at the cell's edge, where the extracted netlist
* keeps them (review F5); badge leaves them otherwise unconnected.
* gpt and gptg are the two sides of S2's tail-replica loop (badge_gcp): gpt
* the replica pair's drains and CTL's sink, gptg the gates of the master and
* its copies. badge joins them outside the core, and badge_loops brings both
* out, so that the stab bench opens the loop there with nothing inside the
* drawn core (review H6). dp/dpg and dm/dmg are likewise the two sides of
* CTL's follower loops (badge_ctl: M1's drain with its capacitor, and the
* level-shifting follower's gate), joined in badge and kept apart in
* badge_loops for the stab bench.
.include badge_gcn.spice
.include badge_gcp.spice
.include badge_ctl.spice
.subckt badge_core vdd vss gp gm o2p o2m ctlp ctln v12 ibc itr o1p o1m gnp gnm gpt gptg dp dpg dm dmg
Xctl vdd vss ctlp ctln v12 ibc itr gnp gnm gpt gpm gpf dp dpg dm dmg badge_ctl
Xs1 vdd vss gp gm o1p o1m gnp gnm ibc gpm badge_gcn
Xs2 vdd vss o1p o1m o2p o2m gpt gptg gpm gpf badge_gcp
.ends badge_core
