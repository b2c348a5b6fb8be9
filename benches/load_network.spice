* Lumped board network on the class-E drain: feed coil, series resonator and L-match
.subckt load_network drain vdrain out vss

* feed coil, Q 30
lfeed vdrain feed_loss 82.5n
rfeed feed_loss drain 7.50

* series resonator, loaded Q 5 at 433.92 MHz
lseries drain series_loss 563n
rseries series_loss series_cap 51.2
cseries series_cap match 0.239p

* L-match to 50 ohm, which the bench places from out to vss
cmatch match vss 2.79p
lmatch match match_loss 38.2n
rmatch match_loss out 3.47

.ends load_network
