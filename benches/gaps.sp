* RF gaps of a trimmed die: one to four carrier periods at both peaks, and the fine sweep between
.include ../circuits/pa_core.spice
.include load_network.spice

.param vdd=3.3 vdrain=1.5
.options klu

* Each gap starts at the input's positive peak (a quarter period) or its negative peak (three
* quarters) and lasts n periods between 100 ps envelope edges. The first comes once the squarer's
* bias has settled, about 450 ns after the start, and each later one 85 periods after the one
* before, which leaves the output power at least 81 periods to come back.
.param gap_every=85
.param g1={(200.25+0*gap_every)*period} n1=1
.param g2={(200.75+1*gap_every)*period} n2=1
.param g3={(200.25+2*gap_every)*period} n3=2
.param g4={(200.75+3*gap_every)*period} n4=2
.param g5={(200.25+4*gap_every)*period} n5=3
.param g6={(200.75+5*gap_every)*period} n6=3
.param g7={(200.25+6*gap_every)*period} n7=4
.param g8={(200.75+7*gap_every)*period} n8=4
.param g9={(200.25+8*gap_every)*period} n9=2.25
.param g10={(200.75+9*gap_every)*period} n10=2.5
.param g11={(200.25+10*gap_every)*period} n11=2.75
.param g12={(200.75+11*gap_every)*period} n12=3.25
.param g13={(200.25+12*gap_every)*period} n13=3.5
.param stop={(200+13*gap_every)*period}
.param edge=100p

* supplies and en simply on, RF switched by the envelope
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdrv 0.2
vdrain vdrain 0 {vdrain}
ven en_source 0 {vdd}
ren en_source en 1k

* 0 dBm available from 50 ohm. While the trims are searched, the envelope stays at 1.
vcarrier carrier 0 sin(0 0.632 433.92meg)
venvelope envelope 0 pwl(0 1
+ {g1} 1 {g1+edge} {searching} {g1+n1*period} {searching} {g1+n1*period+edge} 1
+ {g2} 1 {g2+edge} {searching} {g2+n2*period} {searching} {g2+n2*period+edge} 1
+ {g3} 1 {g3+edge} {searching} {g3+n3*period} {searching} {g3+n3*period+edge} 1
+ {g4} 1 {g4+edge} {searching} {g4+n4*period} {searching} {g4+n4*period+edge} 1
+ {g5} 1 {g5+edge} {searching} {g5+n5*period} {searching} {g5+n5*period+edge} 1
+ {g6} 1 {g6+edge} {searching} {g6+n6*period} {searching} {g6+n6*period+edge} 1
+ {g7} 1 {g7+edge} {searching} {g7+n7*period} {searching} {g7+n7*period+edge} 1
+ {g8} 1 {g8+edge} {searching} {g8+n8*period} {searching} {g8+n8*period+edge} 1
+ {g9} 1 {g9+edge} {searching} {g9+n9*period} {searching} {g9+n9*period+edge} 1
+ {g10} 1 {g10+edge} {searching} {g10+n10*period} {searching} {g10+n10*period+edge} 1
+ {g11} 1 {g11+edge} {searching} {g11+n11*period} {searching} {g11+n11*period+edge} 1
+ {g12} 1 {g12+edge} {searching} {g12+n12*period} {searching} {g12+n12*period+edge} 1
+ {g13} 1 {g13+edge} {searching} {g13+n13*period} {searching} {g13+n13*period+edge} 1)

brf source 0 v=v(carrier)*v(envelope)
rsource source rf_in 50

xcore rf_in trim0 trim1 trim2 ctrim0 ctrim1 ctrim2 en drain vdrv 0 pa_core
xload drain vdrain out 0 load_network
rload out 0 50

.csparam gaps_stop={stop}

.include trim_search.inc

.control
* A 35 ps largest step reads each gap's drain peak within 0.03 V and its return within 0.4 periods
* of a 20 ps step at tt and ss_hot, in two thirds of the time. With the truncation error alone
* setting the step the peaks read up to 0.15 V high.
save drain out envelope
.include stress_save.inc
tran 5p $&gaps_stop 0 35p
rusage time tranpoints traniter trancuts
.include stress_write.inc
let envelope = v(envelope)
let out = v(out)
wrdata gaps.txt envelope drain out
.endc
