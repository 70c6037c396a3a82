Stage 1 bias, real half circuit against a 1/20 replica: bare diode, planned stack, stack with amplifier

* CORNER
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32

.param rsource=0.75 ratio=20 iref=110u
.param ramp=1u                   $ supply rise time for the power-up run
.param headroom=0.3 gain=100     $ amplifier target below VDD, 40 dB
.param rout=1meg cline=20p       $ amplifier output resistance and gate line capacitance

vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
bref ref 0 v = v(vdd) - {headroom}

* DAC MIRROR
* One pmos mirror per replica. The sink follows the supply and loses its current below 0.1 V,
* as a transistor output would, so that nothing is forced before VDD is up.
bdac dac 0 i = {iref}*min(v(vdd)/{vdd}, 1)*tanh(v(dac)/0.05)
xp0 dac dac vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
xpa topa dac vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
xpb topb dac vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4
xpc topc dac vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4

* BARE DIODE
vsensa topa gatea 0
xm1a gatea gatea sourcea 0 sg13_lv_nmos w=9u l=0.13u ng=3
rsourcea sourcea 0 {ratio*rsource}

* PLANNED STACK
* The replica M1 gate follows the top of the stack, so the replica cascode drain sits near Vgs.
vsensb topb gateb 0
xm2b gateb vdd xb 0 sg13_lv_nmos w=9u l=0.13u ng=3
xm1b xb gateb sourceb 0 sg13_lv_nmos w=9u l=0.13u ng=3
rsourceb sourceb 0 {ratio*rsource}

* STACK WITH AMPLIFIER
* Ideal amplifier of 40 dB, bounded by the rails with 20 mV rounded corners, so that the power-up run
* does not stall on a kink. More than 0.1 V from either rail it is linear to within 0.2 mV.
* Its output resistance and the gate line capacitance set the dominant pole of the loop. Without
* them the loop rings, because the top of the stack is a high-impedance node with a pole of its own.
.func rounded(z) {max(z, 0) + ln(1 + exp(-abs(z)))}
vsensc topc stackc 0
xm2c stackc vdd xc 0 sg13_lv_nmos w=9u l=0.13u ng=3
xm1c xc gatec sourcec 0 sg13_lv_nmos w=9u l=0.13u ng=3
rsourcec sourcec 0 {ratio*rsource}
vloop amploop ampout dc 0 ac 1   $ loop-gain injection
routamp amploop gatec {rout}
cline gatec 0 {cline}
bamp ampout 0 v = 0.02*(rounded({gain}*(v(stackc) - v(ref))/0.02) - rounded(({gain}*(v(stackc) - v(ref)) - v(vdd))/0.02))

* REAL HALF CIRCUITS
.subckt half gateline vdd
rbias gateline g 5k
xm1 x g s 0 sg13_lv_nmos w=180u l=0.13u ng=60
xm2 vdd vdd x 0 sg13_lv_nmos w=180u l=0.13u ng=60
rsource s 0 {rsource}
.ends
xa gatea vdda half
xb gateb vddb half
xc gatec vddc half
vreala vdd vdda 0
vrealb vdd vddb 0
vrealc vdd vddc 0

.control
set noaskquit

* OPERATING POINT FROM ZERO
op
foreach arm a b c
  let real_{$arm} = i(vreal{$arm})
  let replica_{$arm} = i(vsens{$arm})
  let error_{$arm}_pct = 100*(i(vreal{$arm})/(20*i(vsens{$arm})) - 1)
  let vds_m1_real_{$arm} = v(x{$arm}.x) - v(x{$arm}.s)
  print real_{$arm} replica_{$arm} error_{$arm}_pct vds_m1_real_{$arm}
end
let vds_m1_replica_a = v(gatea) - v(sourcea)
let vds_m1_replica_b = v(xb) - v(sourceb)
let vds_m1_replica_c = v(xc) - v(sourcec)
let vds_m2_replica_b = v(gateb) - v(xb)
let vdsat_m2_replica_b = @n.xm2b.nsg13_lv_nmos[vdss]
let vds_m2_replica_c = v(stackc) - v(xc)
let vdsat_m2_replica_c = @n.xm2c.nsg13_lv_nmos[vdss]
let vgs_m1_replica_b = v(gateb) - v(sourceb)
let gate_line_c = v(gatec)
let vsd_mirror_c = v(vdd) - v(topc)
let vdsat_mirror_c = -@n.xpc.nsg13_lv_pmos[vdss]
print vds_m1_replica_a vds_m1_replica_b vds_m1_replica_c vds_m2_replica_b vdsat_m2_replica_b
print vds_m2_replica_c vdsat_m2_replica_c vgs_m1_replica_b gate_line_c vsd_mirror_c vdsat_mirror_c

* LOOP GAIN
ac dec 20 1k 10g
let loop = -v(ampout)/v(amploop)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_crossover when loop_db=0 fall=1
meas ac loop_phase_at_crossover find loop_phase at=loop_crossover
let loop_dc_db = loop_db[0]
let phase_margin = 180 + loop_phase_at_crossover
print loop_dc_db loop_crossover phase_margin

* POWER-UP
tran 2n 40u uic
let last = length(time) - 1
foreach arm a b c
  let power_up_real_{$arm} = i(vreal{$arm})[last]
  let power_up_error_{$arm}_pct = 100*(i(vreal{$arm})[last]/(20*i(vsens{$arm})[last]) - 1)
  let power_up_settled_{$arm} = vecmax(time*(abs(i(vreal{$arm})/i(vreal{$arm})[last] - 1) gt 0.01))
  let power_up_peak_{$arm} = vecmax(i(vreal{$arm}))
  print power_up_real_{$arm} power_up_error_{$arm}_pct power_up_settled_{$arm} power_up_peak_{$arm}
end
let power_up_top_c = v(stackc)[last]
let power_up_gate_line_c = v(gatec)[last]
print power_up_top_c power_up_gate_line_c
.endc
.end
