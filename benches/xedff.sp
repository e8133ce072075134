rg_xedff_1 cross-edge error detection, clean cycles and late D edges, CW from rg_cwdly_1
.param skew=50p           $ flop CLK late against the window's CLK in the clean cycles
.param slew=0.6n          $ D at its max_transition, 20 to 80 %
.param half=1n            $ half clock period
.param sharp=20p          $ sharp D edge, 0 to 100 %
.param ramp={slew/0.6}    $ D at its max_transition, 0 to 100 %
.param clock=40p          $ CLK edges, 0 to 100 %
.param load=4f            $ on every Q and ERR
.param wire=20f           $ rated CW load: eight rg_xedff_1 CW pins and this much wire

* WINDOW
* A first run measures tau of the real window, and the control block below runs the deck
* again with the D edges placed against it.
.param tau_open=600p      $ CLK falling to CW rising
.param tau_close=600p     $ CLK rising to CW falling

* EVENT TIMES
.param release={half+(tau_close+half+tau_open)/2}   $ ER falls in the middle of the first CW low phase
.param pre={2*half+(tau_open+half)/2}               $ middle of the pre-edge part of the second window
.param late=0             $ post-edge D edge this much after tau/2, for margin runs
.param post={3*half+tau_close/2+late}
.param clean_rise={3*half+(tau_close+half)/2}       $ CLK high and CW low
.param clean_fall={5*half+(tau_close+half)/2}
.param stop={7*half+600p}

* SUPPLIES, CLOCKS AND RESET
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
VCLK_LATE CLK_LATE 0 PULSE(0 {vdd} {half+skew-clock/2} {clock} {clock} {half-clock} {2*half})
VER ER 0 PWL(0 {vdd} {release-clock/2} {vdd} {release+clock/2} 0)

* WINDOW GENERATOR AND RATED LOAD
* The seven flops under test and one held flop make the eight CW pins.
XWINDOW CLK CW VDD VDDV 0 rg_cwdly_1
CWIRE CW 0 {wire}
XHELD CLK 0 CW ER Q_HELD ERR_HELD VDD VDDV 0 rg_xedff_1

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

* PRE-EDGE, AT MAX_TRANSITION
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

* CONTROL TIMES
.csparam supply={vdd}
.csparam t_first={4*half}
.csparam t_release={release}
.csparam t_settle_rise={4*half+skew}
.csparam t_settle_fall={6*half+skew}
.csparam t_capture_1={6*half}
.csparam t_end={stop-50p}

.control
set num_threads=1

* TAU OF THE WINDOW
* The first run stops once the second closing edge has passed.
tran 1p $&t_first 0 5p
meas tran tau_open_first trig v(clk) val=$&supply/2 fall=1 targ v(cw) val=$&supply/2 rise=1
meas tran tau_close_first trig v(clk) val=$&supply/2 rise=2 targ v(cw) val=$&supply/2 fall=2
alterparam tau_open=$&tau_open_first
alterparam tau_close=$&tau_close_first
reset
run

* FIGURES
meas tran tau_open trig v(clk) val=$&supply/2 fall=1 targ v(cw) val=$&supply/2 rise=1
meas tran tau_close trig v(clk) val=$&supply/2 rise=2 targ v(cw) val=$&supply/2 fall=2
let tau_open_ps = tau_open*1e12
let tau_close_ps = tau_close*1e12
print tau_open_ps tau_close_ps

meas tran clean_peak max v(err_clean) from=$&t_release to=$&t_end
let clean_err = clean_peak/supply
print clean_err
meas tran q_high find v(q_clean) at=$&t_capture_1
meas tran q_low find v(q_clean) at=$&t_end
let clean_q = q_high/supply
print clean_q
let clean_q = 1-q_low/supply
print clean_q

meas tran err_pre_rise find v(err_pre_rise) at=$&t_end
meas tran err_slow_rise find v(err_slow_rise) at=$&t_end
meas tran err_pre_fall find v(err_pre_fall) at=$&t_end
meas tran err_slow_fall find v(err_slow_fall) at=$&t_end
meas tran err_post_rise find v(err_post_rise) at=$&t_end
meas tran err_post_fall find v(err_post_fall) at=$&t_end
let pre_rise_err = err_pre_rise/supply
print pre_rise_err
let pre_rise_err = err_slow_rise/supply
print pre_rise_err
let pre_fall_err = err_pre_fall/supply
print pre_fall_err
let pre_fall_err = err_slow_fall/supply
print pre_fall_err
let post_rise_err = err_post_rise/supply
print post_rise_err
let post_fall_err = err_post_fall/supply
print post_fall_err

* MASTER SETTLE AND ND DELAY
* Settle runs from the flop's CLK falling to the branch gate left high (NM or M) at 10 % of VDD.
meas tran nm_settled when v(xclean.nm)=$&supply/10 fall=1 from=$&t_settle_rise
meas tran m_settled when v(xclean.m)=$&supply/10 fall=1 from=$&t_settle_fall
let settle_rise_ps = (nm_settled-t_settle_rise)*1e12
let settle_fall_ps = (m_settled-t_settle_fall)*1e12
print settle_rise_ps settle_fall_ps
meas tran nd_delay_rise trig v(xpre_rise.nd) val=$&supply/2 fall=1 td=$&t_release targ v(xpre_rise.ndd) val=$&supply/2 fall=1 td=$&t_release
meas tran nd_delay_fall trig v(xpre_fall.nd) val=$&supply/2 rise=1 td=$&t_release targ v(xpre_fall.ndd) val=$&supply/2 rise=1 td=$&t_release
let nd_delay_rise_ps = nd_delay_rise*1e12
let nd_delay_fall_ps = nd_delay_fall*1e12
print nd_delay_rise_ps nd_delay_fall_ps
quit
.endc
.end
