rg_xedff_1 cross-edge error detection, clean cycles and late D edges
.param tau=360p           $ window offset at its floor, CW is !CLK delayed by tau
.param skew=50p           $ flop CLK late against the window's CLK in the clean cycles
.param slew=300p          $ slow D edge, 20 to 80 %
.param half=1n            $ half clock period
.param sharp=20p          $ sharp D edge, 0 to 100 %
.param ramp={slew/0.6}    $ slow D edge, 0 to 100 %
.param clock=40p          $ CLK and CW edges, 0 to 100 %
.param load=4f            $ on every Q and ERR

* EVENT TIMES
.param release={3*half/2+tau}       $ ER falls in the middle of the first CW low phase
.param pre={2*half+(tau+half)/2}    $ middle of the pre-edge part of the second window
.param post={3*half+tau/2}
.param clean_rise={3*half+(tau+half)/2}
.param clean_fall={5*half+(tau+half)/2}
.param stop={7*half+600p}

* SUPPLIES, CLOCKS AND RESET
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
VCLK_LATE CLK_LATE 0 PULSE(0 {vdd} {half+skew-clock/2} {clock} {clock} {half-clock} {2*half})
VCW CW 0 PULSE(0 {vdd} {tau-clock/2} {clock} {clock} {half-clock} {2*half})
VER ER 0 PWL(0 {vdd} {release-clock/2} {vdd} {release+clock/2} 0)

* CLEAN CYCLES
* D rises and falls while CLK is high and CW is low, and the flop sees CLK late by the skew.
VD_CLEAN D_CLEAN 0 PWL(0 0 {clean_rise-sharp/2} 0 {clean_rise+sharp/2} {vdd} {clean_fall-sharp/2} {vdd} {clean_fall+sharp/2} 0)
XCLEAN CLK_LATE D_CLEAN CW ER Q_CLEAN ERR_CLEAN VDD VDDV 0 rg_xedff_1
CQ_CLEAN Q_CLEAN 0 {load}
CERR_CLEAN ERR_CLEAN 0 {load}

* PRE-EDGE, SHARP
VD_PRE_RISE D_PRE_RISE 0 PWL(0 0 {pre-sharp/2} 0 {pre+sharp/2} {vdd})
XPRE_RISE CLK D_PRE_RISE CW ER Q_PRE_RISE ERR_PRE_RISE VDD VDDV 0 rg_xedff_1
CQ_PRE_RISE Q_PRE_RISE 0 {load}
CERR_PRE_RISE ERR_PRE_RISE 0 {load}

VD_PRE_FALL D_PRE_FALL 0 PWL(0 {vdd} {pre-sharp/2} {vdd} {pre+sharp/2} 0)
XPRE_FALL CLK D_PRE_FALL CW ER Q_PRE_FALL ERR_PRE_FALL VDD VDDV 0 rg_xedff_1
CQ_PRE_FALL Q_PRE_FALL 0 {load}
CERR_PRE_FALL ERR_PRE_FALL 0 {load}

* PRE-EDGE, SLOW
VD_SLOW_RISE D_SLOW_RISE 0 PWL(0 0 {pre-ramp/2} 0 {pre+ramp/2} {vdd})
XSLOW_RISE CLK D_SLOW_RISE CW ER Q_SLOW_RISE ERR_SLOW_RISE VDD VDDV 0 rg_xedff_1
CQ_SLOW_RISE Q_SLOW_RISE 0 {load}
CERR_SLOW_RISE ERR_SLOW_RISE 0 {load}

VD_SLOW_FALL D_SLOW_FALL 0 PWL(0 {vdd} {pre-ramp/2} {vdd} {pre+ramp/2} 0)
XSLOW_FALL CLK D_SLOW_FALL CW ER Q_SLOW_FALL ERR_SLOW_FALL VDD VDDV 0 rg_xedff_1
CQ_SLOW_FALL Q_SLOW_FALL 0 {load}
CERR_SLOW_FALL ERR_SLOW_FALL 0 {load}

* POST-EDGE
VD_POST_RISE D_POST_RISE 0 PWL(0 0 {post-sharp/2} 0 {post+sharp/2} {vdd})
XPOST_RISE CLK D_POST_RISE CW ER Q_POST_RISE ERR_POST_RISE VDD VDDV 0 rg_xedff_1
CQ_POST_RISE Q_POST_RISE 0 {load}
CERR_POST_RISE ERR_POST_RISE 0 {load}

VD_POST_FALL D_POST_FALL 0 PWL(0 {vdd} {post-sharp/2} {vdd} {post+sharp/2} 0)
XPOST_FALL CLK D_POST_FALL CW ER Q_POST_FALL ERR_POST_FALL VDD VDDV 0 rg_xedff_1
CQ_POST_FALL Q_POST_FALL 0 {load}
CERR_POST_FALL ERR_POST_FALL 0 {load}

.tran 1p {stop} 0 5p

* FIGURES
.meas tran clean_err max par('v(ERR_CLEAN)/vdd') from={release+200p} to={stop}
.meas tran clean_q find par('v(Q_CLEAN)/vdd') at={6*half}
.meas tran clean_q find par('1-v(Q_CLEAN)/vdd') at={stop-50p}
.meas tran pre_rise_err find par('v(ERR_PRE_RISE)/vdd') at={stop-50p}
.meas tran pre_rise_err find par('v(ERR_SLOW_RISE)/vdd') at={stop-50p}
.meas tran pre_fall_err find par('v(ERR_PRE_FALL)/vdd') at={stop-50p}
.meas tran pre_fall_err find par('v(ERR_SLOW_FALL)/vdd') at={stop-50p}
.meas tran post_rise_err find par('v(ERR_POST_RISE)/vdd') at={stop-50p}
.meas tran post_fall_err find par('v(ERR_POST_FALL)/vdd') at={stop-50p}

* MASTER SETTLE AND ND DELAY
* Settle runs from the flop's CLK falling to the branch gate left high (NM or M) at 10 % of VDD.
.meas tran nm_settled when v(XCLEAN.NM)={vdd/10} fall=1 from={4*half}
.meas tran m_settled when v(XCLEAN.M)={vdd/10} fall=1 from={6*half}
.meas tran settle_rise_ps param='(nm_settled-4*half-skew)*1e12'
.meas tran settle_fall_ps param='(m_settled-6*half-skew)*1e12'
.meas tran nd_delay_rise trig v(XPRE_RISE.ND) val={vdd/2} fall=1 td={release} targ v(XPRE_RISE.NDD) val={vdd/2} fall=1 td={release}
.meas tran nd_delay_fall trig v(XPRE_FALL.ND) val={vdd/2} rise=1 td={release} targ v(XPRE_FALL.NDD) val={vdd/2} rise=1 td={release}
.meas tran nd_delay_rise_ps param='nd_delay_rise*1e12'
.meas tran nd_delay_fall_ps param='nd_delay_fall*1e12'

.control
set num_threads=1
.endc
.end
