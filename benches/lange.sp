* lumped Lange coupler: through, coupled, isolated and return loss at 12 GHz

.param lwind=0.938n
.param cground=109.9f
.param cmutual=265.2f
.param kwind=0.707

* SOURCE AND LOADS
* The source gives 2 V open circuit into 50 ohm, so the incident wave at port 1 is 1 V and
* each port voltage reads directly as its transmission.
Vsrc src 0 dc 0 ac 2
Rsrc src p1 50
Rp2 p2 0 50
Rp3 p3 0 50
Rp4 p4 0 50

* COUPLED WINDINGS
* Both windings are dotted at their first node, ports 1 and 4, which face each other.
L1 p1 p2 {lwind}
L2 p4 p3 {lwind}
K1 L1 L2 {kwind}

* PORT CAPACITORS
Cg1 p1 0 {cground}
Cg2 p2 0 {cground}
Cg3 p3 0 {cground}
Cg4 p4 0 {cground}
Cm14 p1 p4 {cmutual}
Cm23 p2 p3 {cmutual}

.control
ac lin 201 10e9 14e9

* PORT 2 THROUGH, PORT 4 COUPLED, PORT 3 ISOLATED
* The coupler is a backward one, so the coupled port sits at the input end of the other winding.
meas ac through_db find vdb(p2) at=12e9
meas ac coupled_db find vdb(p4) at=12e9
meas ac isolated_db find vdb(p3) at=12e9
let return_loss = -db(v(p1) - 1)
meas ac return_loss_db find return_loss at=12e9

* PHASE OF COUPLED OVER THROUGH
let lead = cph(v(p4) / v(p2)) * 180 / pi
meas ac phase_difference_deg find lead at=12e9
.endc
.end
