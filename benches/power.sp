rg_xedff_1 beside sg13g2_dfrbp_1, leakage and energy per clock cycle
.param half=2.5n          $ half clock period, 200 MHz
.param slew=80p           $ CLK, CW and D edges, 20 to 80 %
.param ramp={slew/0.6}    $ the same edges, 0 to 100 %
.param load=4f            $ on every Q and ERR
* CW is an ideal !CLK delayed by tau until rg_cwdly_1 exists. tau is 360 ps at the typical corner and
* 600 ps at the slow corner, and the supply tells the two corners apart.
.param tau={vdd > 1.14 ? 360p : 600p}
.param shift={(tau+half)/2}   $ D moves in the middle of the CW low part of the CLK high phase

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

* SUPPLIES
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0

* CLOCK, WINDOW, DATA AND ERROR RESET
* The dc values are the static levels of the leakage operating points, and the control section
* changes them between the two.
VCLK CLK 0 dc 0 PULSE(0 {vdd} {r1-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
VCW CW 0 dc {vdd} PULSE({vdd} 0 {r1+tau-ramp/2} {ramp} {ramp} {half-ramp} {2*half})
VTOGGLE TOGGLE 0 dc 0 PULSE(0 {vdd} {r1+shift-ramp/2} {ramp} {ramp} {2*half-ramp} {4*half})
* ER clears the error latches in the first CW low phase and stays low after it.
VER ER 0 dc 0 PWL(0 {vdd} {r1+shift-ramp/2} {vdd} {r1+shift+ramp/2} 0)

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
* so each input counts VDD times that charge, in the D toggling instances.
.meas tran clk_charge_xt_1 integ i(VCLK_XT) from={r3-ramp/2} to={f3-ramp/2}
.meas tran clk_charge_xt_2 integ i(VCLK_XT) from={r4-ramp/2} to={f4-ramp/2}
.meas tran clk_charge_kt_1 integ i(VCLK_KT) from={r3-ramp/2} to={f3-ramp/2}
.meas tran clk_charge_kt_2 integ i(VCLK_KT) from={r4-ramp/2} to={f4-ramp/2}
.meas tran cw_charge_xt_1 integ i(VCW_XT) from={f2+tau-ramp/2} to={r3+tau-ramp/2}
.meas tran cw_charge_xt_2 integ i(VCW_XT) from={f3+tau-ramp/2} to={r4+tau-ramp/2}
.meas tran d_charge_xt integ i(VD_XT) from={r3+shift-ramp/2} to={r4+shift-ramp/2}
.meas tran d_charge_kt integ i(VD_KT) from={r3+shift-ramp/2} to={r4+shift-ramp/2}
.meas tran clk_xedff_fj param='vdd*(clk_charge_xt_1+clk_charge_xt_2)/2*1e15'
.meas tran clk_dfrbp_fj param='vdd*(clk_charge_kt_1+clk_charge_kt_2)/2*1e15'
.meas tran clk_ratio param='(clk_charge_xt_1+clk_charge_xt_2)/(clk_charge_kt_1+clk_charge_kt_2)'
.meas tran cw_xedff_fj param='vdd*(cw_charge_xt_1+cw_charge_xt_2)/2*1e15'
* D rises once in two cycles.
.meas tran d_xedff_fj param='vdd*d_charge_xt/2*1e15'
.meas tran d_dfrbp_fj param='vdd*d_charge_kt/2*1e15'
.meas tran d_ratio param='d_charge_xt/d_charge_kt'

* TOTAL PER CYCLE, D TOGGLING
* Supplies, CLK and D; the share of the window generator behind CW is left out.
.meas tran total_xedff_fj param='supply_d_toggle_xedff_fj+clk_xedff_fj+d_xedff_fj'
.meas tran total_dfrbp_fj param='supply_d_toggle_dfrbp_fj+clk_dfrbp_fj+d_dfrbp_fj'
.meas tran total_ratio param='total_xedff_fj/total_dfrbp_fj'

* BENCH STATE
* Each Q towards the value it must hold, at the end of the energy window and one period before it.
* The operating points print the same figures, with DYN, below.
.meas tran state find par('1-v(Q_XL)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_XH)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_XT)/vdd') at={finish-ramp}
.meas tran state find par('1-v(Q_XT)/vdd') at={finish-2*half-ramp}
.meas tran state find par('1-v(Q_KL)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_KH)/vdd') at={finish-ramp}
.meas tran state find par('v(Q_KT)/vdd') at={finish-ramp}
.meas tran state find par('1-v(Q_KT)/vdd') at={finish-2*half-ramp}
.meas tran clean_err max par('max(max(v(ERR_XL),v(ERR_XH)),v(ERR_XT))/vdd') from={begin} to={finish}

* LEAKAGE
* Operating points with CLK low (CW high) and then high (CW low), with D at the stored value. The
* nodesets pick the stored state, because a transient leaves stack nodes that settle over microseconds.
.nodeset v(xxl.nd)=1 v(xxl.ndb)=0 v(xxl.ndd)=1 v(xxl.nm)=1 v(xxl.m)=0 v(xxl.s)=0 v(xxl.sb)=1 v(Q_XL)=0
+ v(xxl.dyn)=1 v(xxl.dynb)=0 v(xxl.y)=1 v(ERR_XL)=0
.nodeset v(xxh.nd)=0 v(xxh.ndb)=1 v(xxh.ndd)=0 v(xxh.nm)=0 v(xxh.m)=1 v(xxh.s)=1 v(xxh.sb)=0 v(Q_XH)=1
+ v(xxh.dyn)=1 v(xxh.dynb)=0 v(xxh.y)=1 v(ERR_XH)=0
.nodeset v(xkl.db)=1 v(xkl.net6)=1 v(xkl.net4)=0 v(xkl.net5)=0 v(xkl.net1)=1 v(xkl.net2)=1 v(Q_KL)=0 v(QN_KL)=1
.nodeset v(xkh.db)=0 v(xkh.net6)=0 v(xkh.net4)=1 v(xkh.net5)=1 v(xkh.net1)=0 v(xkh.net2)=0 v(Q_KH)=1 v(QN_KH)=0
* The D toggling instances start with D low, and without nodesets of their own the solver falls back
* to gmin stepping, which loses the states above.
.nodeset v(xxt.nd)=1 v(xxt.ndb)=0 v(xxt.ndd)=1 v(xxt.nm)=1 v(xxt.m)=0 v(xxt.s)=0 v(xxt.sb)=1 v(Q_XT)=0
+ v(xxt.dyn)=1 v(xxt.dynb)=0 v(xxt.y)=1 v(ERR_XT)=0
.nodeset v(xkt.db)=1 v(xkt.net6)=1 v(xkt.net4)=0 v(xkt.net5)=0 v(xkt.net1)=1 v(xkt.net2)=1 v(Q_KT)=0 v(QN_KT)=1

.control
set num_threads=1

op
let supply = v(VDD)
let leak_xl = v(VDD_XL)*i(VVDD_XL)+v(VDDV_XL)*i(VVDDV_XL)+v(CLK_XL)*i(VCLK_XL)+v(CW_XL)*i(VCW_XL)+v(D_XL)*i(VD_XL)
let leak_xh = v(VDD_XH)*i(VVDD_XH)+v(VDDV_XH)*i(VVDDV_XH)+v(CLK_XH)*i(VCLK_XH)+v(CW_XH)*i(VCW_XH)+v(D_XH)*i(VD_XH)
let leak_kl = v(VDD_KL)*i(VVDD_KL)+v(CLK_KL)*i(VCLK_KL)+v(D_KL)*i(VD_KL)+v(RESET_KL)*i(VRESET_KL)
let leak_kh = v(VDD_KH)*i(VVDD_KH)+v(CLK_KH)*i(VCLK_KH)+v(D_KH)*i(VD_KH)+v(RESET_KH)*i(VRESET_KH)
let leak_clk_low_q0_xedff_nw = leak_xl*1e9
let leak_clk_low_q0_dfrbp_nw = leak_kl*1e9
let leak_clk_low_q0_ratio = leak_xl/leak_kl
let leak_clk_low_q1_xedff_nw = leak_xh*1e9
let leak_clk_low_q1_dfrbp_nw = leak_kh*1e9
let leak_clk_low_q1_ratio = leak_xh/leak_kh
print leak_clk_low_q0_xedff_nw leak_clk_low_q0_dfrbp_nw leak_clk_low_q0_ratio
print leak_clk_low_q1_xedff_nw leak_clk_low_q1_dfrbp_nw leak_clk_low_q1_ratio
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
let clean_err = v(ERR_XL)/supply
print clean_err
let clean_err = v(ERR_XH)/supply
print clean_err

alter vclk dc = supply
alter vcw dc = 0
op
let supply = v(VDD)
let leak_xl = v(VDD_XL)*i(VVDD_XL)+v(VDDV_XL)*i(VVDDV_XL)+v(CLK_XL)*i(VCLK_XL)+v(CW_XL)*i(VCW_XL)+v(D_XL)*i(VD_XL)
let leak_xh = v(VDD_XH)*i(VVDD_XH)+v(VDDV_XH)*i(VVDDV_XH)+v(CLK_XH)*i(VCLK_XH)+v(CW_XH)*i(VCW_XH)+v(D_XH)*i(VD_XH)
let leak_kl = v(VDD_KL)*i(VVDD_KL)+v(CLK_KL)*i(VCLK_KL)+v(D_KL)*i(VD_KL)+v(RESET_KL)*i(VRESET_KL)
let leak_kh = v(VDD_KH)*i(VVDD_KH)+v(CLK_KH)*i(VCLK_KH)+v(D_KH)*i(VD_KH)+v(RESET_KH)*i(VRESET_KH)
let leak_clk_high_q0_xedff_nw = leak_xl*1e9
let leak_clk_high_q0_dfrbp_nw = leak_kl*1e9
let leak_clk_high_q0_ratio = leak_xl/leak_kl
let leak_clk_high_q1_xedff_nw = leak_xh*1e9
let leak_clk_high_q1_dfrbp_nw = leak_kh*1e9
let leak_clk_high_q1_ratio = leak_xh/leak_kh
print leak_clk_high_q0_xedff_nw leak_clk_high_q0_dfrbp_nw leak_clk_high_q0_ratio
print leak_clk_high_q1_xedff_nw leak_clk_high_q1_dfrbp_nw leak_clk_high_q1_ratio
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
let clean_err = v(ERR_XL)/supply
print clean_err
let clean_err = v(ERR_XH)/supply
print clean_err

* The transient that follows in batch mode starts from the waveforms, so the levels are put back.
alter vclk dc = 0
alter vcw dc = supply
.endc
.end
