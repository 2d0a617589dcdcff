.include ../build/netlist/sense.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/hlshift.spice
.include ../build/netlist/qdrv.spice
.include ../build/netlist/rdrv.spice
.include ../build/netlist/holdoff.spice
.include ../build/netlist/rdelay.spice
.include ../build/netlist/srlatch.spice

.subckt bhiqa anode vq vqd vql vdd vss gate range ctrls ctrlq ctrlr count

* input buffers
xgatebuf gated gate vdd vss sg13g2_buf_2 $ x2: gated fans out to six gates
xrangebuf ranged range vdd vss sg13g2_buf_1

* sense stage
xsense anode pass hold ctrls det vpass vqd vdd vss sense

* L1: set by det while armed and gate low, reset by Q3 or the delayed gate. Gate blocks the set at once
* but clears a count only about 1.5 ns later, so a photon just before gate rises still gives a full count.
* The delay is a chain of the kit's shortest delay cells, because the internal nodes of the longer ones go about
* 0.2 V past the rails at ff_hot.
xs1 set1 det hold gated vdd vss sg13g2_nor3_1
xgatelate1 gate_late1 gated vdd vss sg13g2_dlygate4sd1_1
xgatelate2 gate_late2 gate_late1 vdd vss sg13g2_dlygate4sd1_1
xgatelate3 gate_late3 gate_late2 vdd vss sg13g2_dlygate4sd1_1
xgatelate4 gate_late4 gate_late3 vdd vss sg13g2_dlygate4sd1_1
xgatelate5 gate_late5 gate_late4 vdd vss sg13g2_dlygate4sd1_1
xgatelate6 gate_late6 gate_late5 vdd vss sg13g2_dlygate4sd1_1
xgatelate7 gate_late7 gate_late6 vdd vss sg13g2_dlygate4sd1_1
xgatelate8 gate_late8 gate_late7 vdd vss sg13g2_dlygate4sd1_1
xgatelate9 gate_late9 gate_late8 vdd vss sg13g2_dlygate4sd1_1
xgatelate10 gate_late10 gate_late9 vdd vss sg13g2_dlygate4sd1_1
xgatelate11 gate_late11 gate_late10 vdd vss sg13g2_dlygate4sd1_1
xgatelate12 gate_late12 gate_late11 vdd vss sg13g2_dlygate4sd1_1
xgatelate13 gate_late13 gate_late12 vdd vss sg13g2_dlygate4sd1_1
xgatelate14 gate_late14 gate_late13 vdd vss sg13g2_dlygate4sd1_1
xgatelate15 gate_late15 gate_late14 vdd vss sg13g2_dlygate4sd1_1
xgatelate16 gate_late16 gate_late15 vdd vss sg13g2_dlygate4sd1_1
xgatelate17 gate_late17 gate_late16 vdd vss sg13g2_dlygate4sd1_1
xgatelate18 gate_late gate_late17 vdd vss sg13g2_dlygate4sd1_1
xr1 reset1 q3 gate_late vdd vss sg13g2_or2_1
xl1 set1 reset1 q1 q1b vdd vss srlatch
xcount count q1 vdd vss sg13g2_buf_2 $ x2: 50 fF off-cell load

* hold-off
xholdoff q1 eq ctrlq ranged vdd vss holdoff

* L6: gate seen since the channel was last armed. Once set, Q1 no longer holds the quench, so Gate falling
* ends it at once instead of when the delayed gate clears L1.
xl6 gated armed gate_seen gate_seenb vdd vss srlatch

* quench command: qcmd = gate + Q1 !Eq !L6. A detection also sets L2 directly, one gate after det.
* L2 is set only while the reset nMOS is reported off and the quench reported off, and reset only while
* the quench is not commanded and reported on, so each translator pull-down acts until the high side is
* seen to follow, and retries for as long as command and state differ.
xactive active gate_seen q1b eq vdd vss sg13g2_nor3_1 $ gate_seen at the supply end: at the output end its edges overstress the stack
xcommand command_n gated active vdd vss sg13g2_nor2_1
xblock2 block2 reset_off qoff vdd vss sg13g2_nand2_1
xset2 set2 command_n det block2 vdd vss sg13g2_a21oi_2 $ x2: drives the translator's set input
xreset2 reset2 gated active qoff vdd vss sg13g2_nor3_2 $ x2: as set2

* L2 and the high side
xlvlshift set2 reset2 q2 q2b vqd vql vss lvlshift
xqdrv q2 qgate anode vq vqd vql vss qdrv
xhlshift qgate qoff vqd vql vpass vdd vss hlshift

* L3: reset phase, ended by Er or gate
xr3 reset3 er gated vdd vss sg13g2_or2_1
xl3 set3 reset3 q3 q3b vdd vss srlatch
xrdelay q3 er ctrlr vdd vss rdelay
xrdrv q3 anode reset_off vdd vss rdrv

* L5 records that the quench has been reported on since the last reset, and L3 is set by qoff only
* then, so each quench ends in exactly one reset and never before the quench pMOS is seen off
xqoffb qoffb qoff vdd vss sg13g2_inv_1
xl5 qoffb q3 seen seenb vdd vss srlatch
xset3 set3 qoffb seenb vdd vss sg13g2_nor2_1

* L4: armed from the start of a reset until the quench or gate is next asserted. The pass switch and
* clamp follow it, not qoff, which would arm a charged anode after a gate window.
xr4 reset4 qoffb gated vdd vss sg13g2_or2_1
xl4 q3 reset4 armed armedb vdd vss srlatch

* pass = !Q1 !gate armed, clamp = Q1 + Q3 + gate + !armed + !reset_off. The clamp waits for the reset
* nMOS to be reported off, so a photon at the armed instant is not drained by it.
xpass pass q1 gated armedb vdd vss sg13g2_nor3_1
xidle idle q1 q3 gated vdd vss sg13g2_nor3_1
xhold hold idle armed reset_off vdd vss sg13g2_nand3_1

* wire estimates
xcanode anode vss cparasitic C=30f $ strap joining sense, qdrv, rdrv and the pad
xcdet det vss cparasitic C=3f
xcq1 q1 vss cparasitic C=5f
xcq3 q3 vss cparasitic C=5f
xcqoff qoff vss cparasitic C=3f
xcarmed armed vss cparasitic C=3f
xcset2 set2 vss cparasitic C=3f
xcreset2 reset2 vss cparasitic C=3f
xcpass pass vss cparasitic C=3f
xchold hold vss cparasitic C=3f
xcgate_seen gate_seen vss cparasitic C=3f
.ends bhiqa
