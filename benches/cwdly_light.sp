rg_cwdly_1 at its lightest allowed CW load, tau margin and the clean cycles of rg_xedff_1
.param skew=50p           $ flop CLK late against the window's CLK
.param half=1n            $ half clock period
.param sharp=20p          $ D edge, 0 to 100 %
.param clock=40p          $ CLK edges, 0 to 100 %
.param load=4f            $ on Q and ERR

* WINDOW
* The lightest allowed CW load is the one flop below and no wire, where tau is shortest. A
* first run measures tau, and the control block below runs the deck again with the D edges
* placed against it.
.param tau_open=600p      $ CLK falling to CW rising
.param tau_close=600p     $ CLK rising to CW falling

* EVENT TIMES
.param release={half+(tau_close+half+tau_open)/2}   $ ER falls in the middle of the first CW low phase
.param clean_rise={3*half+(tau_close+half)/2}       $ CLK high and CW low
.param clean_fall={5*half+(tau_close+half)/2}
.param stop={7*half+600p}

* SUPPLIES, CLOCKS AND RESET
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
VCLK_LATE CLK_LATE 0 PULSE(0 {vdd} {half+skew-clock/2} {clock} {clock} {half-clock} {2*half})
VER ER 0 PWL(0 {vdd} {release-clock/2} {vdd} {release+clock/2} 0)

* WINDOW GENERATOR AND ITS ONE FLOP
XWINDOW CLK CW VDD VDDV 0 rg_cwdly_1
VD_CLEAN D_CLEAN 0 PWL(0 0 {clean_rise-sharp/2} 0 {clean_rise+sharp/2} {vdd} {clean_fall-sharp/2} {vdd} {clean_fall+sharp/2} 0)
XCLEAN CLK_LATE D_CLEAN CW ER Q_CLEAN ERR_CLEAN VDD VDDV 0 rg_xedff_1
CQ_CLEAN Q_CLEAN 0 {load}
CERR_CLEAN ERR_CLEAN 0 {load}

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

* TAU MARGIN
* Settle runs from the flop's CLK falling to the branch gate left high (NM or M) at 10 % of VDD.
meas tran tau_open trig v(clk) val=$&supply/2 fall=1 targ v(cw) val=$&supply/2 rise=1
meas tran tau_close trig v(clk) val=$&supply/2 rise=2 targ v(cw) val=$&supply/2 fall=2
meas tran nm_settled when v(xclean.nm)=$&supply/10 fall=1 from=$&t_settle_rise
meas tran m_settled when v(xclean.m)=$&supply/10 fall=1 from=$&t_settle_fall
let tau_open_ps = tau_open*1e12
let tau_close_ps = tau_close*1e12
let settle_rise_ps = (nm_settled-t_settle_rise)*1e12
let settle_fall_ps = (m_settled-t_settle_fall)*1e12
let slowest_ps = settle_rise_ps
if settle_fall_ps > slowest_ps
  let slowest_ps = settle_fall_ps
end
let tau_margin_ps = tau_open_ps-slowest_ps
print tau_open_ps tau_close_ps settle_rise_ps settle_fall_ps tau_margin_ps

* CLEAN CYCLES
meas tran clean_peak max v(err_clean) from=$&t_release to=$&t_end
let clean_err = clean_peak/supply
print clean_err
meas tran q_high find v(q_clean) at=$&t_capture_1
meas tran q_low find v(q_clean) at=$&t_end
let clean_q = q_high/supply
print clean_q
let clean_q = 1-q_low/supply
print clean_q
quit
.endc
.end
