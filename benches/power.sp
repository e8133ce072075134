rg_xedff_1 beside sg13g2_dfrbp_1, leakage and energy per clock cycle, CW from rg_cwdly_1
.param half=2.5n          $ half clock period, 200 MHz
.param slew=80p           $ CLK and D edges, 20 to 80 %
.param ramp={slew/0.6}    $ the same edges, 0 to 100 %
.param load=4f            $ on every Q and ERR
.param wire=20f           $ rated CW load: eight rg_xedff_1 CW pins and this much wire
.param served=8           $ flops that share one rg_cwdly_1 at the rated load

* D moves 1.5 ns after the rising CLK edge. CW falls about 450 ps (typ) and 710 ps (slow) after
* CLK rises in this bench, so the D edge lies near the middle of the CW low part of the CLK high
* phase at both corners and ends 0.9 ns before CLK falls. The state checks below confirm that CW
* is low as each D edge starts.
.param shift=1.5n

* EVENT TIMES
* Rising CLK edges r1 to r4 and falling edges f1 to f4. The energy window holds two whole periods,
* and both Q values have been stored before it.
.param r1={half} r2={3*half} r3={5*half} r4={7*half}
.param f1={2*half} f2={4*half} f3={6*half} f4={8*half}
.param begin={r3-half/5}
.param finish={begin+4*half}

* Instances, each fed through zero-volt sources that sense its own currents:
*   XXL, XXH, XXT  rg_xedff_1 with D low, D high and D toggling (nodes ending _XL, _XH, _XT)
*   XKL, XKH, XKT  sg13g2_dfrbp_1 the same (nodes ending _KL, _KH, _KT)
*   XWINDOW        rg_cwdly_1 that drives CW (nodes ending _W)

* SUPPLIES
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* CLOCK, DATA AND ERROR RESET
* The dc value of CLK is its static level in the leakage operating points, and the control
* section changes it between the two.
.param clock_level=0      $ 0 or 1
VCLK CLK 0 dc {clock_level*vdd} PULSE(0 {vdd} {r1-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
VTOGGLE TOGGLE 0 dc 0 PULSE(0 {vdd} {r1+shift-ramp/2} {ramp} {ramp} {2*half-ramp} {4*half})
* ER clears the error latches in the first CW low phase and stays low after it.
VER ER 0 dc 0 PWL(0 {vdd} {r1+shift-ramp/2} {vdd} {r1+shift+ramp/2} 0)

* WINDOW GENERATOR AND RATED LOAD
* XXL, XXH, XXT and five held flops make the eight CW pins.
VVDD_W VDD VDD_W 0
VVDDV_W VDDV VDDV_W 0
VCLK_W CLK CLK_W 0
VCW_W CW_W CW 0
XWINDOW CLK_W CW_W VDD_W VDDV_W 0 rg_cwdly_1
CWIRE CW 0 {wire}
XHELD0 CLK LOW CW ER Q_HELD0 ERR_HELD0 VDD VDDV 0 rg_xedff_1
XHELD1 CLK LOW CW ER Q_HELD1 ERR_HELD1 VDD VDDV 0 rg_xedff_1
XHELD2 CLK LOW CW ER Q_HELD2 ERR_HELD2 VDD VDDV 0 rg_xedff_1
XHELD3 CLK LOW CW ER Q_HELD3 ERR_HELD3 VDD VDDV 0 rg_xedff_1
XHELD4 CLK LOW CW ER Q_HELD4 ERR_HELD4 VDD VDDV 0 rg_xedff_1

* RG_XEDFF_1, D LOW
VVDD_XL VDD VDD_XL 0
VVDDV_XL VDDV VDDV_XL 0
VCLK_XL CLK CLK_XL 0
VCW_XL CW CW_XL 0
VD_XL LOW D_XL 0
XXL CLK_XL D_XL CW_XL ER Q_XL ERR_XL VDD_XL VDDV_XL 0 rg_xedff_1
CQ_XL Q_XL 0 {load}
CERR_XL ERR_XL 0 {load}

* RG_XEDFF_1, D HIGH
VVDD_XH VDD VDD_XH 0
VVDDV_XH VDDV VDDV_XH 0
VCLK_XH CLK CLK_XH 0
VCW_XH CW CW_XH 0
VD_XH HIGH D_XH 0
XXH CLK_XH D_XH CW_XH ER Q_XH ERR_XH VDD_XH VDDV_XH 0 rg_xedff_1
CQ_XH Q_XH 0 {load}
CERR_XH ERR_XH 0 {load}

* RG_XEDFF_1, D TOGGLING
VVDD_XT VDD VDD_XT 0
VVDDV_XT VDDV VDDV_XT 0
VCLK_XT CLK CLK_XT 0
VCW_XT CW CW_XT 0
VD_XT TOGGLE D_XT 0
XXT CLK_XT D_XT CW_XT ER Q_XT ERR_XT VDD_XT VDDV_XT 0 rg_xedff_1
CQ_XT Q_XT 0 {load}
CERR_XT ERR_XT 0 {load}

* SG13G2_DFRBP_1, D LOW
VVDD_KL VDD VDD_KL 0
VCLK_KL CLK CLK_KL 0
VD_KL LOW D_KL 0
VRESET_KL HIGH RESET_KL 0
XKL Q_KL QN_KL CLK_KL D_KL RESET_KL VDD_KL 0 sg13g2_dfrbp_1
CQ_KL Q_KL 0 {load}

* SG13G2_DFRBP_1, D HIGH
VVDD_KH VDD VDD_KH 0
VCLK_KH CLK CLK_KH 0
VD_KH HIGH D_KH 0
VRESET_KH HIGH RESET_KH 0
XKH Q_KH QN_KH CLK_KH D_KH RESET_KH VDD_KH 0 sg13g2_dfrbp_1
CQ_KH Q_KH 0 {load}

* SG13G2_DFRBP_1, D TOGGLING
VVDD_KT VDD VDD_KT 0
VCLK_KT CLK CLK_KT 0
VD_KT TOGGLE D_KT 0
VRESET_KT HIGH RESET_KT 0
XKT Q_KT QN_KT CLK_KT D_KT RESET_KT VDD_KT 0 sg13g2_dfrbp_1
CQ_KT Q_KT 0 {load}

* The step is held to 5 ps, because at 20 ps the supply integral of sg13g2_dfrbp_1 read 3 % low
* against a run at 2 ps and reltol 1e-5.
.tran 1p {finish} 0 5p

* SUPPLY ENERGY PER CYCLE
* From VDD and VDDV over two whole periods, Q load included.
.meas tran supply_xl integ par('v(VDD_XL)*i(VVDD_XL)+v(VDDV_XL)*i(VVDDV_XL)') from={begin} to={finish}
.meas tran supply_xh integ par('v(VDD_XH)*i(VVDD_XH)+v(VDDV_XH)*i(VVDDV_XH)') from={begin} to={finish}
.meas tran supply_xt integ par('v(VDD_XT)*i(VVDD_XT)+v(VDDV_XT)*i(VVDDV_XT)') from={begin} to={finish}
.meas tran supply_kl integ par('v(VDD_KL)*i(VVDD_KL)') from={begin} to={finish}
.meas tran supply_kh integ par('v(VDD_KH)*i(VVDD_KH)') from={begin} to={finish}
.meas tran supply_kt integ par('v(VDD_KT)*i(VVDD_KT)') from={begin} to={finish}
.meas tran supply_d_low_xedff_fj param='supply_xl/2*1e15'
.meas tran supply_d_low_dfrbp_fj param='supply_kl/2*1e15'
.meas tran supply_d_low_ratio param='supply_xl/supply_kl'
.meas tran supply_d_high_xedff_fj param='supply_xh/2*1e15'
.meas tran supply_d_high_dfrbp_fj param='supply_kh/2*1e15'
.meas tran supply_d_high_ratio param='supply_xh/supply_kh'
.meas tran supply_d_toggle_xedff_fj param='supply_xt/2*1e15'
.meas tran supply_d_toggle_dfrbp_fj param='supply_kt/2*1e15'
.meas tran supply_d_toggle_ratio param='supply_xt/supply_kt'

* INPUT ENERGY PER CYCLE
* A CMOS driver draws from its supply the charge that the pin takes while it rises and stays high,
* so each input counts VDD times that charge, in the D toggling instances. CW follows in the
* control section, because its edges are measured.
.meas tran clk_charge_xt_1 integ i(VCLK_XT) from={r3-ramp/2} to={f3-ramp/2}
.meas tran clk_charge_xt_2 integ i(VCLK_XT) from={r4-ramp/2} to={f4-ramp/2}
.meas tran clk_charge_kt_1 integ i(VCLK_KT) from={r3-ramp/2} to={f3-ramp/2}
.meas tran clk_charge_kt_2 integ i(VCLK_KT) from={r4-ramp/2} to={f4-ramp/2}
.meas tran d_charge_xt integ i(VD_XT) from={r3+shift-ramp/2} to={r4+shift-ramp/2}
.meas tran d_charge_kt integ i(VD_KT) from={r3+shift-ramp/2} to={r4+shift-ramp/2}
.meas tran clk_xedff_fj param='vdd*(clk_charge_xt_1+clk_charge_xt_2)/2*1e15'
.meas tran clk_dfrbp_fj param='vdd*(clk_charge_kt_1+clk_charge_kt_2)/2*1e15'
.meas tran clk_ratio param='(clk_charge_xt_1+clk_charge_xt_2)/(clk_charge_kt_1+clk_charge_kt_2)'
* D rises once in two cycles.
.meas tran d_xedff_fj param='vdd*d_charge_xt/2*1e15'
.meas tran d_dfrbp_fj param='vdd*d_charge_kt/2*1e15'
.meas tran d_ratio param='d_charge_xt/d_charge_kt'

* TOTAL PER CYCLE, D TOGGLING
* Supplies, CLK and D. CW is left out, because its charge comes from the supply of rg_cwdly_1.
.meas tran total_xedff_fj param='supply_d_toggle_xedff_fj+clk_xedff_fj+d_xedff_fj'
.meas tran total_dfrbp_fj param='supply_d_toggle_dfrbp_fj+clk_dfrbp_fj+d_dfrbp_fj'
.meas tran total_ratio param='total_xedff_fj/total_dfrbp_fj'

* SHARE OF THE WINDOW GENERATOR
* Its supplies, which charge the whole CW load, and its CLK pin, over the flops it serves.
.meas tran supply_w integ par('v(VDD_W)*i(VVDD_W)+v(VDDV_W)*i(VVDDV_W)') from={begin} to={finish}
.meas tran clk_charge_w_1 integ i(VCLK_W) from={r3-ramp/2} to={f3-ramp/2}
.meas tran clk_charge_w_2 integ i(VCLK_W) from={r4-ramp/2} to={f4-ramp/2}
.meas tran supply_cwdly_fj param='supply_w/2*1e15'
.meas tran clk_cwdly_fj param='vdd*(clk_charge_w_1+clk_charge_w_2)/2*1e15'
.meas tran cwdly_share_fj param='(supply_cwdly_fj+clk_cwdly_fj)/served'
.meas tran total_with_cwdly_xedff_fj param='total_xedff_fj+cwdly_share_fj'
.meas tran total_with_cwdly_ratio param='total_with_cwdly_xedff_fj/total_dfrbp_fj'

* BENCH STATE
* Each Q towards the value it must hold, at the end of the energy window and one period before it,
* and CW low as each D edge of the energy window starts. The operating points print the same
* figures, with DYN and CW, below.
.meas tran state find par('1-v(Q_XL)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_XH)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_XT)/vdd') at={finish-ramp}
.meas tran state find par('1-v(Q_XT)/vdd') at={finish-2*half-ramp}
.meas tran state find par('1-v(Q_KL)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_KH)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_KT)/vdd') at={finish-ramp}
.meas tran state find par('1-v(Q_KT)/vdd') at={finish-2*half-ramp}
.meas tran state find par('1-v(CW)/vdd') at={r3+shift-ramp/2}
.meas tran state find par('1-v(CW)/vdd') at={r4+shift-ramp/2}
.meas tran clean_err max par('max(max(v(ERR_XL),v(ERR_XH)),v(ERR_XT))/vdd') from={begin} to={finish}

* LEAKAGE
* Operating points with CLK low (CW high) and then high (CW low), with D at the stored value. The
* nodesets pick the stored state, because a transient leaves stack nodes that settle over microseconds.
* The window generator's figure leaves out what it passes into the CW pins, because the flops' own
* figures count that.
.nodeset v(xxl.nd)=1 v(xxl.ndb)=0 v(xxl.ndd)=1 v(xxl.nm)=1 v(xxl.m)=0 v(xxl.s)=0 v(xxl.sb)=1 v(Q_XL)=0
+ v(xxl.dyn)=1 v(xxl.dynb)=0 v(xxl.y)=1 v(ERR_XL)=0
.nodeset v(xxh.nd)=0 v(xxh.ndb)=1 v(xxh.ndd)=0 v(xxh.nm)=0 v(xxh.m)=1 v(xxh.s)=1 v(xxh.sb)=0 v(Q_XH)=1
+ v(xxh.dyn)=1 v(xxh.dynb)=0 v(xxh.y)=1 v(ERR_XH)=0
.nodeset v(xkl.db)=1 v(xkl.net6)=1 v(xkl.net4)=0 v(xkl.net5)=0 v(xkl.net1)=1 v(xkl.net2)=1 v(Q_KL)=0 v(QN_KL)=1
.nodeset v(xkh.db)=0 v(xkh.net6)=0 v(xkh.net4)=1 v(xkh.net5)=1 v(xkh.net1)=0 v(xkh.net2)=0 v(Q_KH)=1 v(QN_KH)=0
* The window generator follows CLK, so its nodesets follow the static CLK level.
.nodeset v(xwindow.d1)={1-clock_level} v(xwindow.d2)={clock_level} v(CW)={1-clock_level}
* The D toggling and held instances start with D low, and without nodesets of their own the solver
* falls back to gmin stepping, which loses the states above.
.nodeset v(xxt.nd)=1 v(xxt.ndb)=0 v(xxt.ndd)=1 v(xxt.nm)=1 v(xxt.m)=0 v(xxt.s)=0 v(xxt.sb)=1 v(Q_XT)=0
+ v(xxt.dyn)=1 v(xxt.dynb)=0 v(xxt.y)=1 v(ERR_XT)=0
.nodeset v(xkt.db)=1 v(xkt.net6)=1 v(xkt.net4)=0 v(xkt.net5)=0 v(xkt.net1)=1 v(xkt.net2)=1 v(Q_KT)=0 v(QN_KT)=1
.nodeset v(xheld0.nd)=1 v(xheld0.ndb)=0 v(xheld0.ndd)=1 v(xheld0.nm)=1 v(xheld0.m)=0 v(xheld0.s)=0
+ v(xheld0.sb)=1 v(Q_HELD0)=0 v(xheld0.dyn)=1 v(xheld0.dynb)=0 v(xheld0.y)=1 v(ERR_HELD0)=0
.nodeset v(xheld1.nd)=1 v(xheld1.ndb)=0 v(xheld1.ndd)=1 v(xheld1.nm)=1 v(xheld1.m)=0 v(xheld1.s)=0
+ v(xheld1.sb)=1 v(Q_HELD1)=0 v(xheld1.dyn)=1 v(xheld1.dynb)=0 v(xheld1.y)=1 v(ERR_HELD1)=0
.nodeset v(xheld2.nd)=1 v(xheld2.ndb)=0 v(xheld2.ndd)=1 v(xheld2.nm)=1 v(xheld2.m)=0 v(xheld2.s)=0
+ v(xheld2.sb)=1 v(Q_HELD2)=0 v(xheld2.dyn)=1 v(xheld2.dynb)=0 v(xheld2.y)=1 v(ERR_HELD2)=0
.nodeset v(xheld3.nd)=1 v(xheld3.ndb)=0 v(xheld3.ndd)=1 v(xheld3.nm)=1 v(xheld3.m)=0 v(xheld3.s)=0
+ v(xheld3.sb)=1 v(Q_HELD3)=0 v(xheld3.dyn)=1 v(xheld3.dynb)=0 v(xheld3.y)=1 v(ERR_HELD3)=0
.nodeset v(xheld4.nd)=1 v(xheld4.ndb)=0 v(xheld4.ndd)=1 v(xheld4.nm)=1 v(xheld4.m)=0 v(xheld4.s)=0
+ v(xheld4.sb)=1 v(Q_HELD4)=0 v(xheld4.dyn)=1 v(xheld4.dynb)=0 v(xheld4.y)=1 v(ERR_HELD4)=0

* CONTROL TIMES
.csparam supply={vdd}
.csparam served={served}
.csparam t_f2={f2}
.csparam t_r3={r3}
.csparam t_f3={f3}
.csparam t_r4={r4}
.csparam t_open_1={f2-half/2}    $ CW low, before it opens in the first period of the energy window
.csparam t_close_1={r3-half/2}   $ CW high, before it closes

.control
set num_threads=1

* LEAKAGE, CLK LOW
op
let supply = v(VDD)
let leak_xl = v(VDD_XL)*i(VVDD_XL)+v(VDDV_XL)*i(VVDDV_XL)+v(CLK_XL)*i(VCLK_XL)+v(CW_XL)*i(VCW_XL)+v(D_XL)*i(VD_XL)
let leak_xh = v(VDD_XH)*i(VVDD_XH)+v(VDDV_XH)*i(VVDDV_XH)+v(CLK_XH)*i(VCLK_XH)+v(CW_XH)*i(VCW_XH)+v(D_XH)*i(VD_XH)
let leak_kl = v(VDD_KL)*i(VVDD_KL)+v(CLK_KL)*i(VCLK_KL)+v(D_KL)*i(VD_KL)+v(RESET_KL)*i(VRESET_KL)
let leak_kh = v(VDD_KH)*i(VVDD_KH)+v(CLK_KH)*i(VCLK_KH)+v(D_KH)*i(VD_KH)+v(RESET_KH)*i(VRESET_KH)
let leak_w = v(VDD_W)*i(VVDD_W)+v(VDDV_W)*i(VVDDV_W)+v(CLK_W)*i(VCLK_W)-v(CW_W)*i(VCW_W)
let leak_clk_low_q0_xedff_nw = leak_xl*1e9
let leak_clk_low_q0_dfrbp_nw = leak_kl*1e9
let leak_clk_low_q0_ratio = leak_xl/leak_kl
let leak_clk_low_q1_xedff_nw = leak_xh*1e9
let leak_clk_low_q1_dfrbp_nw = leak_kh*1e9
let leak_clk_low_q1_ratio = leak_xh/leak_kh
let leak_clk_low_cwdly_share_nw = leak_w/served*1e9
print leak_clk_low_q0_xedff_nw leak_clk_low_q0_dfrbp_nw leak_clk_low_q0_ratio
print leak_clk_low_q1_xedff_nw leak_clk_low_q1_dfrbp_nw leak_clk_low_q1_ratio
print leak_clk_low_cwdly_share_nw
let state = 1-v(Q_XL)/supply
print state
let state = v(Q_XH)/supply
print state
let state = 1-v(Q_KL)/supply
print state
let state = v(Q_KH)/supply
print state
let state = v(xxl.dyn)/supply
print state
let state = v(xxh.dyn)/supply
print state
let state = v(CW)/supply
print state
let clean_err = v(ERR_XL)/supply
print clean_err
let clean_err = v(ERR_XH)/supply
print clean_err

* LEAKAGE, CLK HIGH
alterparam clock_level=1
reset
op
let supply = v(VDD)
let leak_xl = v(VDD_XL)*i(VVDD_XL)+v(VDDV_XL)*i(VVDDV_XL)+v(CLK_XL)*i(VCLK_XL)+v(CW_XL)*i(VCW_XL)+v(D_XL)*i(VD_XL)
let leak_xh = v(VDD_XH)*i(VVDD_XH)+v(VDDV_XH)*i(VVDDV_XH)+v(CLK_XH)*i(VCLK_XH)+v(CW_XH)*i(VCW_XH)+v(D_XH)*i(VD_XH)
let leak_kl = v(VDD_KL)*i(VVDD_KL)+v(CLK_KL)*i(VCLK_KL)+v(D_KL)*i(VD_KL)+v(RESET_KL)*i(VRESET_KL)
let leak_kh = v(VDD_KH)*i(VVDD_KH)+v(CLK_KH)*i(VCLK_KH)+v(D_KH)*i(VD_KH)+v(RESET_KH)*i(VRESET_KH)
let leak_w = v(VDD_W)*i(VVDD_W)+v(VDDV_W)*i(VVDDV_W)+v(CLK_W)*i(VCLK_W)-v(CW_W)*i(VCW_W)
let leak_clk_high_q0_xedff_nw = leak_xl*1e9
let leak_clk_high_q0_dfrbp_nw = leak_kl*1e9
let leak_clk_high_q0_ratio = leak_xl/leak_kl
let leak_clk_high_q1_xedff_nw = leak_xh*1e9
let leak_clk_high_q1_dfrbp_nw = leak_kh*1e9
let leak_clk_high_q1_ratio = leak_xh/leak_kh
let leak_clk_high_cwdly_share_nw = leak_w/served*1e9
print leak_clk_high_q0_xedff_nw leak_clk_high_q0_dfrbp_nw leak_clk_high_q0_ratio
print leak_clk_high_q1_xedff_nw leak_clk_high_q1_dfrbp_nw leak_clk_high_q1_ratio
print leak_clk_high_cwdly_share_nw
let state = 1-v(Q_XL)/supply
print state
let state = v(Q_XH)/supply
print state
let state = 1-v(Q_KL)/supply
print state
let state = v(Q_KH)/supply
print state
let state = v(xxl.dyn)/supply
print state
let state = v(xxh.dyn)/supply
print state
let state = 1-v(CW)/supply
print state
let clean_err = v(ERR_XL)/supply
print clean_err
let clean_err = v(ERR_XH)/supply
print clean_err

* TRANSIENT
* The .meas lines above are evaluated after it.
alterparam clock_level=0
reset
run

* WINDOW EDGES
* tau is taken in the first period of the energy window. The CW pin counts from halfway between
* each CLK edge and the CW edge that follows it, where CW has settled.
meas tran tau_open trig v(clk) val=$&supply/2 fall=1 td=$&t_open_1 targ v(cw) val=$&supply/2 rise=1 td=$&t_open_1
meas tran tau_close trig v(clk) val=$&supply/2 rise=1 td=$&t_close_1 targ v(cw) val=$&supply/2 fall=1 td=$&t_close_1
let tau_open_ps = tau_open*1e12
let tau_close_ps = tau_close*1e12
print tau_open_ps tau_close_ps
let low_1 = t_f2+tau_open/2
let high_1 = t_r3+tau_close/2
let low_2 = t_f3+tau_open/2
let high_2 = t_r4+tau_close/2
meas tran cw_charge_xt_1 integ i(vcw_xt) from=$&low_1 to=$&high_1
meas tran cw_charge_xt_2 integ i(vcw_xt) from=$&low_2 to=$&high_2
let cw_xedff_fj = supply*(cw_charge_xt_1+cw_charge_xt_2)/2*1e15
print cw_xedff_fj
quit
.endc
.end
