rg_xedff_1 post-edge D edges with the flop's CLK late by the skew budget, CW from rg_cwdly_1
.param skew=50p           $ flop CLK late against the window's CLK
.param half=1n            $ half clock period
.param sharp=20p          $ D edge, 0 to 100 %
.param clock=40p          $ CLK edges, 0 to 100 %
.param load=4f            $ on every Q and ERR
.param wire=20f           $ rated CW load: eight rg_xedff_1 CW pins and this much wire

* WINDOW
* A first run measures tau of the real window, and the control block below runs the deck
* again with the D edges placed against it.
.param tau_open=600p      $ CLK falling to CW rising
.param tau_close=600p     $ CLK rising to CW falling

* EVENT TIMES
* The D edge comes tau/2 after the flop's own rising CLK edge, so the skew takes from the
* time left before CW falls.
.param release={half+(tau_close+half+tau_open)/2}   $ ER falls in the middle of the first CW low phase
.param post={3*half+skew+tau_close/2}
.param stop={5*half+600p}

* SUPPLIES, CLOCKS AND RESET
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
VCLK_LATE CLK_LATE 0 PULSE(0 {vdd} {half+skew-clock/2} {clock} {clock} {half-clock} {2*half})
VER ER 0 PWL(0 {vdd} {release-clock/2} {vdd} {release+clock/2} 0)

* WINDOW GENERATOR AND RATED LOAD
* The two flops under test and six held flops make the eight CW pins.
XWINDOW CLK CW VDD VDDV 0 rg_cwdly_1
CWIRE CW 0 {wire}
XHELD1 CLK 0 CW ER Q_HELD1 ERR_HELD1 VDD VDDV 0 rg_xedff_1
XHELD2 CLK 0 CW ER Q_HELD2 ERR_HELD2 VDD VDDV 0 rg_xedff_1
XHELD3 CLK 0 CW ER Q_HELD3 ERR_HELD3 VDD VDDV 0 rg_xedff_1
XHELD4 CLK 0 CW ER Q_HELD4 ERR_HELD4 VDD VDDV 0 rg_xedff_1
XHELD5 CLK 0 CW ER Q_HELD5 ERR_HELD5 VDD VDDV 0 rg_xedff_1
XHELD6 CLK 0 CW ER Q_HELD6 ERR_HELD6 VDD VDDV 0 rg_xedff_1

* POST-EDGE, FLOP CLK LATE
VD_POST_RISE D_POST_RISE 0 PWL(0 0 {post-sharp/2} 0 {post+sharp/2} {vdd})
XPOST_RISE CLK_LATE D_POST_RISE CW ER Q_POST_RISE ERR_POST_RISE VDD VDDV 0 rg_xedff_1
CQ_POST_RISE Q_POST_RISE 0 {load}
CERR_POST_RISE ERR_POST_RISE 0 {load}

VD_POST_FALL D_POST_FALL 0 PWL(0 {vdd} {post-sharp/2} {vdd} {post+sharp/2} 0)
XPOST_FALL CLK_LATE D_POST_FALL CW ER Q_POST_FALL ERR_POST_FALL VDD VDDV 0 rg_xedff_1
CQ_POST_FALL Q_POST_FALL 0 {load}
CERR_POST_FALL ERR_POST_FALL 0 {load}

.tran 1p {stop} 0 5p

* CONTROL TIMES
.csparam supply={vdd}
.csparam t_first={4*half}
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
meas tran tau_close trig v(clk) val=$&supply/2 rise=2 targ v(cw) val=$&supply/2 fall=2
let tau_close_ps = tau_close*1e12
print tau_close_ps
meas tran err_post_rise find v(err_post_rise) at=$&t_end
meas tran err_post_fall find v(err_post_fall) at=$&t_end
let post_rise_err = err_post_rise/supply
print post_rise_err
let post_fall_err = err_post_fall/supply
print post_fall_err
quit
.endc
.end
