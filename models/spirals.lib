* THREE-TERMINAL SPIRAL
* Values come from lucidband/spiral.py, in SI units at 27 C and rmetal 1. Paths a (LA to the tap)
* and b (LB to the tap) meet at the tap, and path c runs from there to LC. Each path is R0 in
* series with R1 parallel L1 and R2 parallel L2, and the inner inductors hold the rest of la
* and lb, so that the ports read exactly la, lb and k = M / sqrt(la lb) at DC. k is negative
* where the windings circulate in opposite senses seen from their ports. fa, fb and fc give the
* share of each R0 on TopMetal1 and TopVia2, which sets the path's temperature coefficient.
* w, s, d and nr_r are the values the kit's LVS deck reads, accepted and not used.
*
* rmetal is a subcircuit parameter, so a global .param rmetal does not reach it. Every instance
* must pass its corner's value, as a number (1.32 at ss_hot, 0.68 at ff_cold) or as
* rmetal={rmetal} in a deck that defines the global, as the corner params of signoff do.
* The resistors follow the temperature through tc1 about TNOM, which must stay at 27 C.
*
* The capacitances to the substrate and between underpasses and turns are left to the
* extracted netlists, which hold them as capacitors.
.subckt inductor3 LA LC LB SUB w=0 s=0 d=0 nr_r=0
+ la=-1 lb=-1 k=2
+ ra0=-1 ra1=-1 la1=-1 ra2=-1 la2=-1
+ rb0=-1 rb1=-1 lb1=-1 rb2=-1 lb2=-1
+ rc0=-1 rc1=-1 lc1=-1 rc2=-1 lc2=-1
+ fa=-1 fb=-1 fc=-1 rmetal=1
.param tca={3800e-6 * (1 - fa) + 3700e-6 * fa}
.param tcb={3800e-6 * (1 - fb) + 3700e-6 * fb}
.param tcc={3800e-6 * (1 - fc) + 3700e-6 * fc}
.param corea={la - la1 - la2 - lc1 - lc2}
.param coreb={lb - lb1 - lb2 - lc1 - lc2}
.param corek={(k * sqrt(abs(la * lb)) - lc1 - lc2) / sqrt(abs(corea * coreb) + 1e-30)}

* CHECKS
* A bad or missing parameter turns one of these into 1/0, which ngspice refuses by name.
Rcheck_inductance check 0 {1 / ((la > 0) * (lb > 0) * (corea > 0) * (coreb > 0))}
Rcheck_coupling check 0 {1 / ((abs(k) < 1) * (abs(corek) < 1))}
Rcheck_ladder_a check 0 {1 / ((ra0 > 0) * (ra1 > 0) * (la1 > 0) * (ra2 > 0) * (la2 > 0))}
Rcheck_ladder_b check 0 {1 / ((rb0 > 0) * (rb1 > 0) * (lb1 > 0) * (rb2 > 0) * (lb2 > 0))}
Rcheck_ladder_c check 0 {1 / ((rc0 > 0) * (rc1 > 0) * (lc1 > 0) * (rc2 > 0) * (lc2 > 0))}
Rcheck_share check 0 {1 / ((fa >= 0) * (fa <= 1) * (fb >= 0) * (fb <= 1) * (fc >= 0) * (fc <= 1))}
Rcheck_rmetal check 0 {1 / (rmetal > 0)}

* PATH A
Ra0 LA a1 {ra0 * rmetal} tc1={tca}
Ra1 a1 a2 {ra1 * rmetal} tc1={tca}
Lsa1 a1 a2 {la1}
Ra2 a2 a3 {ra2 * rmetal} tc1={tca}
Lsa2 a2 a3 {la2}
Lcorea a3 tap {corea}

* PATH B
Rb0 LB b1 {rb0 * rmetal} tc1={tcb}
Rb1 b1 b2 {rb1 * rmetal} tc1={tcb}
Lsb1 b1 b2 {lb1}
Rb2 b2 b3 {rb2 * rmetal} tc1={tcb}
Lsb2 b2 b3 {lb2}
Lcoreb b3 tap {coreb}

* COMMON LEG TO LC
Rc0 tap c1 {rc0 * rmetal} tc1={tcc}
Rc1 c1 c2 {rc1 * rmetal} tc1={tcc}
Lsc1 c1 c2 {lc1}
Rc2 c2 LC {rc2 * rmetal} tc1={tcc}
Lsc2 c2 LC {lc2}

Kcore Lcorea Lcoreb {corek}
.ends inductor3

* TWO-TERMINAL SPIRAL
* Port A only: la is the DC inductance from LA to LB, with path a's ladder.
.subckt inductor2 LA LB SUB w=0 s=0 d=0 nr_r=0
+ la=-1 ra0=-1 ra1=-1 la1=-1 ra2=-1 la2=-1 fa=-1 rmetal=1
.param tca={3800e-6 * (1 - fa) + 3700e-6 * fa}
.param corea={la - la1 - la2}

* CHECKS
Rcheck_inductance check 0 {1 / ((la > 0) * (corea > 0))}
Rcheck_ladder_a check 0 {1 / ((ra0 > 0) * (ra1 > 0) * (la1 > 0) * (ra2 > 0) * (la2 > 0))}
Rcheck_share check 0 {1 / ((fa >= 0) * (fa <= 1))}
Rcheck_rmetal check 0 {1 / (rmetal > 0)}

Ra0 LA a1 {ra0 * rmetal} tc1={tca}
Ra1 a1 a2 {ra1 * rmetal} tc1={tca}
Lsa1 a1 a2 {la1}
Ra2 a2 a3 {ra2 * rmetal} tc1={tca}
Lsa2 a2 a3 {la2}
Lcorea a3 LB {corea}
.ends inductor2
