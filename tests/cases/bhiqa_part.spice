* channel text for the instance picker
.include ../build/netlist/srlatch.spice

.subckt bhiqa anode vq vqd vql vdd vss gate range ctrls ctrlq ctrlr count
* latch and its pulse
xdelay1 qoffd1 qoff vdd vss sg13g2_inv_1
xdelay2 qoffd2 qoffd1 vdd vss sg13g2_inv_1
xpulse set3 qoff qoffd2
+ vdd vss sg13g2_and2_1
xl3 set3 reset3 q3 q3b vdd vss srlatch
xactive active q1b eq vdd vss sg13g2_nor2_1 $ eq q3 in a comment
xcq3 q3 vss cparasitic C=5f
xcq1 q1 vss cparasitic C=5f
xceq eq vss cparasitic C=3f
.ends bhiqa
