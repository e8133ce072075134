rg_cwdly_1 tau at its rated CW load beside the settle times of rg_xedff_1
.param skew=50p           $ flop CLK late against the window's CLK, as in the clean cycles of xedff
.param half=1n            $ half clock period
.param sharp=20p          $ D edge, 0 to 100 %
.param clock=40p          $ CLK edges, 0 to 100 %
.param load=4f            $ on every Q and ERR
.param wire=20f           $ rated CW load: eight rg_xedff_1 CW pins and this much wire

* WINDOW
* A first run measures tau_close, and the control block below runs the deck again with the
* D edges placed against it.
.param tau_close=600p     $ CLK rising to CW falling

* EVENT TIMES
.param clean_rise={3*half+(tau_close+half)/2}       $ CLK high and CW low
.param clean_fall={5*half+(tau_close+half)/2}
.param stop={6*half+900p}

* SUPPLIES AND CLOCKS
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
VCLK_LATE CLK_LATE 0 PULSE(0 {vdd} {half+skew-clock/2} {clock} {clock} {half-clock} {2*half})

* WINDOW GENERATOR AND RATED LOAD
* One flop runs the clean cycles of xedff and seven held flops make up the eight CW pins.
* Only rg_xedff_1 is measured, because rg_pedff_1 is not built yet.
XWINDOW CLK CW VDD VDDV 0 rg_cwdly_1
CWIRE CW 0 {wire}
XHELD0 CLK 0 CW 0 Q_HELD0 ERR_HELD0 VDD VDDV 0 rg_xedff_1
XHELD1 CLK 0 CW 0 Q_HELD1 ERR_HELD1 VDD VDDV 0 rg_xedff_1
XHELD2 CLK 0 CW 0 Q_HELD2 ERR_HELD2 VDD VDDV 0 rg_xedff_1
XHELD3 CLK 0 CW 0 Q_HELD3 ERR_HELD3 VDD VDDV 0 rg_xedff_1
XHELD4 CLK 0 CW 0 Q_HELD4 ERR_HELD4 VDD VDDV 0 rg_xedff_1
XHELD5 CLK 0 CW 0 Q_HELD5 ERR_HELD5 VDD VDDV 0 rg_xedff_1
XHELD6 CLK 0 CW 0 Q_HELD6 ERR_HELD6 VDD VDDV 0 rg_xedff_1

* SETTLE
VD_CLEAN D_CLEAN 0 PWL(0 0 {clean_rise-sharp/2} 0 {clean_rise+sharp/2} {vdd} {clean_fall-sharp/2} {vdd} {clean_fall+sharp/2} 0)
XCLEAN CLK_LATE D_CLEAN CW 0 Q_CLEAN ERR_CLEAN VDD VDDV 0 rg_xedff_1
CQ_CLEAN Q_CLEAN 0 {load}
CERR_CLEAN ERR_CLEAN 0 {load}

.tran 1p {stop} 0 5p

* CONTROL TIMES
.csparam supply={vdd}
.csparam t_first={4*half}
.csparam t_settle_rise={4*half+skew}
.csparam t_settle_fall={6*half+skew}

.control
set num_threads=1

* TAU OF THE WINDOW
* The first run stops once the second closing edge has passed.
tran 1p $&t_first 0 5p
meas tran tau_close_first trig v(clk) val=$&supply/2 rise=2 targ v(cw) val=$&supply/2 fall=2
alterparam tau_close=$&tau_close_first
reset
run

* FIGURES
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
quit
.endc
.end
