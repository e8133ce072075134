rg_xedff_1 late D edges from rg_buf_1 at D's max_transition, CLK through rg_buf_4
.param slew=0.6n          $ max_transition of D, 20 to 80 %
.param aim={0.997*slew}   $ D slew the driver load is set to, just inside max_transition
.param half=1n            $ half clock period
.param clock=40p          $ edges of the ideal sources, 0 to 100 %
.param load=4f            $ on every Q and ERR
.param wire=20f           $ rated CW load: the eight rg_xedff_1 CW pins and this much wire
.param leaf=20f           $ wire on the leaf CLK net of rg_buf_4

* DRIVER LOADS FOR THE FIRST RUN
.param cal_a=60f cal_b=110f cal_c=160f cal_d=210f

* EVENT TIMES
* The first run places every driver edge early and measures the window, the slews and the
* driver delays. The control block then sets the loads and places the edges against them.
.param release=1.9n       $ ER falls in the first CW low phase
.param t1=0.2n t2=0.2n t3=0.2n t4=0.2n t5=0.2n t6=0.2n t7=0.2n t8=0.2n
.param s1=1 s2=1 s3=1 s4=1 s5=0 s6=0 s7=0 s8=0
.param c1={cal_a} c2={cal_b} c3={cal_c} c4={cal_d} c5={cal_a} c6={cal_b} c7={cal_c} c8={cal_d}

* SUPPLIES, CLOCK TREE AND RESET
VDD VDD 0 {vdd}
VDDV VDDV 0 {vdd}
VCLK CLK_ROOT 0 PULSE(0 {vdd} {half-clock/2} {clock} {clock} {half-clock} {2*half})
XLEAF CLK_ROOT CLK VDD VDDV 0 rg_buf_4
CLEAF CLK 0 {leaf}
VER ER 0 PWL(0 {vdd} {release-clock/2} {vdd} {release+clock/2} 0)

* WINDOW GENERATOR ON THE SAME LEAF
XWINDOW CLK CW VDD VDDV 0 rg_cwdly_1
CWIRE CW 0 {wire}

* FLOPS UNDER TEST
* Each D comes from rg_buf_1 into a capacitor. s is the sense of the edge (1 rising) and t
* the time of the driver's input edge.
.subckt driven_flop CLK CW ER D Q ERR VDD VDDV VSS t=0.2n s=1 c=100f
VA A VSS PWL(0 {vdd*(1-s)} {t-clock/2} {vdd*(1-s)} {t+clock/2} {vdd*s})
XDRIVER A D VDD VDDV VSS rg_buf_1
CD D VSS {c}
XFLOP CLK D CW ER Q ERR VDD VDDV VSS rg_xedff_1
CQ Q VSS {load}
CERR ERR VSS {load}
.ends driven_flop

X1 CLK CW ER D1 Q1 ERR1 VDD VDDV 0 driven_flop t={t1} s={s1} c={c1}
X2 CLK CW ER D2 Q2 ERR2 VDD VDDV 0 driven_flop t={t2} s={s2} c={c2}
X3 CLK CW ER D3 Q3 ERR3 VDD VDDV 0 driven_flop t={t3} s={s3} c={c3}
X4 CLK CW ER D4 Q4 ERR4 VDD VDDV 0 driven_flop t={t4} s={s4} c={c4}
X5 CLK CW ER D5 Q5 ERR5 VDD VDDV 0 driven_flop t={t5} s={s5} c={c5}
X6 CLK CW ER D6 Q6 ERR6 VDD VDDV 0 driven_flop t={t6} s={s6} c={c6}
X7 CLK CW ER D7 Q7 ERR7 VDD VDDV 0 driven_flop t={t7} s={s7} c={c7}
X8 CLK CW ER D8 Q8 ERR8 VDD VDDV 0 driven_flop t={t8} s={s8} c={c8}

.tran 1p {4*half} 0 5p

* CONTROL TIMES
.csparam supply={vdd}
.csparam t_first={4*half+200p}
.csparam aim_slew={aim}
.csparam load_a={cal_a}
.csparam load_b={cal_b}
.csparam load_c={cal_c}
.csparam load_d={cal_d}

.control
set num_threads=1

* WINDOW, SLEWS AND DELAYS
* Instances 1 to 4 rise and 5 to 8 fall, each into one of the four calibration loads.
tran 1p $&t_first 0 5p
meas tran t_clk when v(clk)=$&supply/2 rise=2
meas tran t_open when v(cw)=$&supply/2 rise=1
meas tran t_close when v(cw)=$&supply/2 fall=2
meas tran t_shut when v(cw)=$&supply/2 fall=1
let release_at = (t_shut+t_open)/2
let end_at = t_close+500p
let stop_at = end_at+20p
let window_open_at_ps = (t_open-t_clk)*1e12
print window_open_at_ps
set t_clk = "$&t_clk"
set t_open = "$&t_open"
set t_end = "$&end_at"
set t_stop = "$&stop_at"
set release = "$&release_at"

meas tran rise_a trig v(d1) val=$&supply*0.2 rise=1 targ v(d1) val=$&supply*0.8 rise=1
meas tran rise_b trig v(d2) val=$&supply*0.2 rise=1 targ v(d2) val=$&supply*0.8 rise=1
meas tran rise_c trig v(d3) val=$&supply*0.2 rise=1 targ v(d3) val=$&supply*0.8 rise=1
meas tran rise_d trig v(d4) val=$&supply*0.2 rise=1 targ v(d4) val=$&supply*0.8 rise=1
meas tran fall_a trig v(d5) val=$&supply*0.8 fall=1 targ v(d5) val=$&supply*0.2 fall=1
meas tran fall_b trig v(d6) val=$&supply*0.8 fall=1 targ v(d6) val=$&supply*0.2 fall=1
meas tran fall_c trig v(d7) val=$&supply*0.8 fall=1 targ v(d7) val=$&supply*0.2 fall=1
meas tran fall_d trig v(d8) val=$&supply*0.8 fall=1 targ v(d8) val=$&supply*0.2 fall=1
meas tran lag_rise_a trig v(x1.a) val=$&supply/2 rise=1 targ v(d1) val=$&supply/2 rise=1
meas tran lag_rise_b trig v(x2.a) val=$&supply/2 rise=1 targ v(d2) val=$&supply/2 rise=1
meas tran lag_rise_c trig v(x3.a) val=$&supply/2 rise=1 targ v(d3) val=$&supply/2 rise=1
meas tran lag_rise_d trig v(x4.a) val=$&supply/2 rise=1 targ v(d4) val=$&supply/2 rise=1
meas tran lag_fall_a trig v(x5.a) val=$&supply/2 fall=1 targ v(d5) val=$&supply/2 fall=1
meas tran lag_fall_b trig v(x6.a) val=$&supply/2 fall=1 targ v(d6) val=$&supply/2 fall=1
meas tran lag_fall_c trig v(x7.a) val=$&supply/2 fall=1 targ v(d7) val=$&supply/2 fall=1
meas tran lag_fall_d trig v(x8.a) val=$&supply/2 fall=1 targ v(d8) val=$&supply/2 fall=1

* DRIVER LOAD FOR THE AIMED SLEW
* Slew and delay are taken as linear in the load between the two calibration loads that
* bracket the aim, and beyond the outer ones.
let share_rise = (aim_slew-rise_a)/(rise_b-rise_a)
let c_rise = load_a+share_rise*(load_b-load_a)
let lag_rise = lag_rise_a+share_rise*(lag_rise_b-lag_rise_a)
if aim_slew > rise_b
  let share_rise = (aim_slew-rise_b)/(rise_c-rise_b)
  let c_rise = load_b+share_rise*(load_c-load_b)
  let lag_rise = lag_rise_b+share_rise*(lag_rise_c-lag_rise_b)
end
if aim_slew > rise_c
  let share_rise = (aim_slew-rise_c)/(rise_d-rise_c)
  let c_rise = load_c+share_rise*(load_d-load_c)
  let lag_rise = lag_rise_c+share_rise*(lag_rise_d-lag_rise_c)
end
let share_fall = (aim_slew-fall_a)/(fall_b-fall_a)
let c_fall = load_a+share_fall*(load_b-load_a)
let lag_fall = lag_fall_a+share_fall*(lag_fall_b-lag_fall_a)
if aim_slew > fall_b
  let share_fall = (aim_slew-fall_b)/(fall_c-fall_b)
  let c_fall = load_b+share_fall*(load_c-load_b)
  let lag_fall = lag_fall_b+share_fall*(lag_fall_c-lag_fall_b)
end
if aim_slew > fall_c
  let share_fall = (aim_slew-fall_c)/(fall_d-fall_c)
  let c_fall = load_c+share_fall*(load_d-load_c)
  let lag_fall = lag_fall_c+share_fall*(lag_fall_d-lag_fall_c)
end
unlet d_load_rise_ff d_load_fall_ff
let d_load_rise_ff = c_rise*1e15
let d_load_fall_ff = c_fall*1e15
print d_load_rise_ff d_load_fall_ff
set c_rise = "$&c_rise"
set c_fall = "$&c_fall"
set lag_rise = "$&lag_rise"
set lag_fall = "$&lag_fall"

* PRE-EDGE CASES AND THE FIRST SEARCH STEP
* Instances 1 to 4 carry the pre-edge cases, 10 and 20 % into the pre-edge part (CW rising
* to CLK rising). Instances 5 to 8 split the span from 900 ps before CLK to CLK into five,
* where an edge at the start is taken by the master and one at CLK is not.
let pre_10 = $t_open+0.1*($t_clk - $t_open)
let pre_20 = $t_open+0.2*($t_clk - $t_open)
let edge = pre_10 - $lag_rise
alterparam t1 = $&edge
let edge = pre_20 - $lag_rise
alterparam t2 = $&edge
let edge = pre_10 - $lag_fall
alterparam t3 = $&edge
let edge = pre_20 - $lag_fall
alterparam t4 = $&edge
let lo = $t_clk - 900p
let step = 180p
set lo = "$&lo"
set step = "$&step"
foreach k 5 6 7 8
  let edge = $lo+($k - 4)*$step - $lag_rise
  alterparam t$k = $&edge
end
alterparam release = $release
alterparam s1 = 1
alterparam s2 = 1
alterparam s3 = 0
alterparam s4 = 0
alterparam s5 = 1
alterparam s6 = 1
alterparam s7 = 1
alterparam s8 = 1
alterparam c1 = $c_rise
alterparam c2 = $c_rise
alterparam c3 = $c_fall
alterparam c4 = $c_fall
alterparam c5 = $c_rise
alterparam c6 = $c_rise
alterparam c7 = $c_rise
alterparam c8 = $c_rise
reset
tran 1p $t_stop 0 5p

foreach k 1 2
  unlet d_slew_ps pre_rise_err pre_rise_dyn pre_rise_at_ps
  meas tran err_$k find v(err$k) at=$t_end
  meas tran dyn_$k min v(x{$k}.xflop.dyn) from=$t_open to=$t_end
  meas tran at_$k when v(d$k)=$&supply/2 cross=1
  meas tran low_$k when v(d$k)=$&supply*0.2 cross=1
  meas tran high_$k when v(d$k)=$&supply*0.8 cross=1
  let d_slew_ps = abs(high_$k - low_$k)*1e12
  let pre_rise_err = err_$k/supply
  let pre_rise_dyn = dyn_$k/supply
  let pre_rise_at_ps = (at_$k - $t_clk)*1e12
  print d_slew_ps pre_rise_err pre_rise_dyn pre_rise_at_ps
end
foreach k 3 4
  unlet d_slew_ps pre_fall_err pre_fall_dyn pre_fall_at_ps
  meas tran err_$k find v(err$k) at=$t_end
  meas tran dyn_$k min v(x{$k}.xflop.dyn) from=$t_open to=$t_end
  meas tran at_$k when v(d$k)=$&supply/2 cross=1
  meas tran low_$k when v(d$k)=$&supply*0.2 cross=1
  meas tran high_$k when v(d$k)=$&supply*0.8 cross=1
  let d_slew_ps = abs(high_$k - low_$k)*1e12
  let pre_fall_err = err_$k/supply
  let pre_fall_dyn = dyn_$k/supply
  let pre_fall_at_ps = (at_$k - $t_clk)*1e12
  print d_slew_ps pre_fall_err pre_fall_dyn pre_fall_at_ps
end
set taken = 0
foreach k 5 6 7 8
  unlet d_slew_ps setup_sweep setup_sweep_at_ps pre_rise_err
  meas tran q_$k find v(q$k) at=$t_end
  meas tran err_$k find v(err$k) at=$t_end
  meas tran at_$k when v(d$k)=$&supply/2 cross=1
  meas tran low_$k when v(d$k)=$&supply*0.2 cross=1
  meas tran high_$k when v(d$k)=$&supply*0.8 cross=1
  let d_slew_ps = abs(high_$k - low_$k)*1e12
  let setup_sweep = (q_$k+err_$k+abs(q_$k - err_$k))/(2*supply)
  let setup_sweep_at_ps = (at_$k - $t_clk)*1e12
  print d_slew_ps setup_sweep setup_sweep_at_ps
  if at_$k gt $t_open & at_$k lt $t_clk
    let pre_rise_err = err_$k/supply
    print pre_rise_err
  end
  let count = $taken+(q_$k gt supply/2)
  set taken = "$&count"
end
let lo = $lo+$taken*$step
let hi = lo+$step
set lo = "$&lo"
set hi = "$&hi"

* SETUP BOUNDARY
* Each run splits the span left into nine with eight rising edges, and keeps the part
* between the last edge that Q takes and the first that it loses. Every edge counts in
* setup_sweep, Q towards the new D or ERR, whichever is higher, and every edge inside the
* pre-edge part in pre_rise_err.
alterparam s3 = 1
alterparam s4 = 1
alterparam c3 = $c_rise
alterparam c4 = $c_rise
repeat 3
  let step = ($hi - $lo)/9
  set step = "$&step"
  foreach k 1 2 3 4 5 6 7 8
    let edge = $lo+$k*$step - $lag_rise
    alterparam t$k = $&edge
  end
  reset
  tran 1p $t_stop 0 5p
  set taken = 0
  foreach k 1 2 3 4 5 6 7 8
    unlet d_slew_ps setup_sweep setup_sweep_at_ps pre_rise_err
    meas tran q_$k find v(q$k) at=$t_end
    meas tran err_$k find v(err$k) at=$t_end
    meas tran at_$k when v(d$k)=$&supply/2 cross=1
    meas tran low_$k when v(d$k)=$&supply*0.2 cross=1
    meas tran high_$k when v(d$k)=$&supply*0.8 cross=1
    let d_slew_ps = abs(high_$k - low_$k)*1e12
    let setup_sweep = (q_$k+err_$k+abs(q_$k - err_$k))/(2*supply)
    let setup_sweep_at_ps = (at_$k - $t_clk)*1e12
    print d_slew_ps setup_sweep setup_sweep_at_ps
    if at_$k gt $t_open & at_$k lt $t_clk
      let pre_rise_err = err_$k/supply
      print pre_rise_err
    end
    let count = $taken+(q_$k gt supply/2)
    set taken = "$&count"
  end
  let lo = $lo+$taken*$step
  let hi = lo+$step
  set lo = "$&lo"
  set hi = "$&hi"
end

* EDGES JUST PAST THE BOUNDARY
* Q may stay between the rails for an edge right at the boundary, so search_found asks
* for an edge 1 ps before the span left to be taken and one 1.5 ps after it to be lost.
let edge = $lo - 1p - $lag_rise
alterparam t1 = $&edge
let offset_2 = 0
let offset_3 = 0.1p
let offset_4 = 0.2p
let offset_5 = 0.4p
let offset_6 = 0.7p
let offset_7 = 1.5p
let offset_8 = 3p
foreach k 2 3 4 5 6 7 8
  let edge = $hi+offset_$k - $lag_rise
  alterparam t$k = $&edge
end
reset
tran 1p $t_stop 0 5p
foreach k 1 2 3 4 5 6 7 8
  unlet d_slew_ps setup_sweep setup_sweep_at_ps pre_rise_err
  meas tran q_$k find v(q$k) at=$t_end
  meas tran err_$k find v(err$k) at=$t_end
  meas tran at_$k when v(d$k)=$&supply/2 cross=1
  meas tran low_$k when v(d$k)=$&supply*0.2 cross=1
  meas tran high_$k when v(d$k)=$&supply*0.8 cross=1
  let d_slew_ps = abs(high_$k - low_$k)*1e12
  let setup_sweep = (q_$k+err_$k+abs(q_$k - err_$k))/(2*supply)
  let setup_sweep_at_ps = (at_$k - $t_clk)*1e12
  print d_slew_ps setup_sweep setup_sweep_at_ps
  if at_$k gt $t_open & at_$k lt $t_clk
    let pre_rise_err = err_$k/supply
    print pre_rise_err
  end
end
unlet search_found boundary_at_ps
let search_found = (q_1 gt supply/2)*(q_7 lt supply/2)
let boundary_at_ps = (at_2 - $t_clk)*1e12
print search_found boundary_at_ps
.endc
.end
