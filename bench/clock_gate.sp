clock_gate: clock to GCLK, setup and hold of WE at the macro's pins, and the device margin with WE and RE at every phase
.include $ROOT/bench/clock_gate.spice
vsupply vdd 0 {vdd}
vsource_clk source_clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* TIMED WE
* RE high, so the gate passes the clock when WE is high. WE is first, then second from
* 12 ns less skew until back, then first again. The clock's second edge, at 12 ns, takes it.
.param skew=5n first=0 second=1 back=47.3n
vsource_we source_we 0 pwl(0 {first*vdd} {12n-skew} {first*vdd} {12n-skew+100p} {second*vdd} {back} {second*vdd} {back+100p} {first*vdd})
vsource_re source_re 0 {vdd}

* WALKING WE AND RE
* Half periods of 10.475 ns and 10.7125 ns walk their edges along the 10 ns clock cycle
vsource_walk_we source_walk_we 0 pulse(0 {vdd} 20.1n 100p 100p 10.375n 20.95n)
vsource_walk_re source_walk_re 0 pulse(0 {vdd} 23.3n 100p 100p 10.6125n 21.425n)
vsource_d0 source_d0 0 pulse(0 {vdd} 21.7n 100p 100p 10.375n 20.95n)
vsource_d1 source_d1 0 pulse(0 {vdd} 24.9n 100p 100p 10.375n 20.95n)

* LOADS
* GCLK of the timed gate carries 16 register clock pins and the row wire; the walking gate's
* carries the other 14. The clock also drives timing_control.
cload_clock clock 0 15f
cload_gclk gclk 0 60f
cload_walk_gclk walk_gclk 0 52f
cload_q0 q0 0 5f
cload_q1 q1 0 5f

.control
* Scalars carried from one run to the next are variables: a vector lives in its run's plot
save v(vdd) v(clk) v(we) v(gclk)

* CLOCK TO GCLK
* WE 5 ns ahead of the edge; GCLK rises with the clock and falls with it
tran 3.7p 20n
let value = v(vdd)[0] / 2
set half = "$&value"
meas tran edge when v(clk)=$half rise=1 td=11n
meas tran rise when v(gclk)=$half rise=1 td=11n
meas tran edge_fall when v(clk)=$half fall=1 td=16n
meas tran fall when v(gclk)=$half fall=1 td=16n
let value = rise - edge
set clock_to_gclk_rise = "$&value"
let value = fall - edge_fall
set clock_to_gclk_fall = "$&value"
destroy $curplot

* SETUP AND HOLD OF WE
* A trial that enables the edge passes when GCLK is high by 1.1 times its delay and still
* 3 ns after the edge; one that disables it passes when GCLK stays below a tenth of VDD.
* Each search halves its interval 10 times, from a failing time to a passing one; the
* figure is the time between the pins at the passing end. Every run steps 3.7 ps and
* trial times lie 0.37 ps off the picosecond grid, so that no source edge falls on half a
* step: such an edge stopped the solver (timestep too small).
set setup = -1
set hold = -1
let value = 1.1 * $clock_to_gclk_rise
set allowed = "$&value"
foreach case 0 1 2 3
  if $case lt 2
    set low = -1.00037e-9
    set high = 2.99971e-9
  else
    set low = 7.20029e-9
    set high = 15.00041e-9
  end
  if $case eq 0 or $case eq 2
    alterparam first = 0
    alterparam second = 1
    set target = 1
  else
    alterparam first = 1
    alterparam second = 0
    set target = 0
  end
  set count = 0
  repeat 11
    let value = floor(($low + $high) / 2e-12) * 1e-12 + 0.37e-12
    if $count eq 10
      let value = $high
    end
    set trial = "$&value"
    if $case lt 2
      alterparam skew = $trial
      alterparam back = 47.3n
    else
      alterparam skew = 5n
      alterparam back = $trial
    end
    reset
    tran 3.7p 16n
    meas tran edge when v(clk)=$half rise=1 td=11n
    let at = edge + $allowed
    let late = edge + 3e-9
    let start = edge - 0.5e-9
    meas tran gclk_at find v(gclk) at=$&at
    meas tran gclk_late find v(gclk) at=$&late
    meas tran gclk_peak max v(gclk) from=$&start to=16n
    if $target eq 1
      let pass = (gclk_at gt $half) * (gclk_late gt $half)
    else
      let pass = gclk_peak lt 0.2 * $half
    end
    if $count eq 10
      if $case lt 2
        meas tran pin when v(we)=$half cross=1 td=2.5n
        let value = edge - pin
        if value gt $setup
          set setup = "$&value"
        end
      else
        meas tran pin when v(we)=$half cross=2 td=2.5n
        let value = pin - edge
        if value gt $hold
          set hold = "$&value"
        end
      end
    else
      if pass
        set high = "$trial"
      else
        set low = "$trial"
      end
    end
    destroy $curplot
    let value = $count + 1
    set count = "$&value"
  end
end

* DEVICE MARGIN
* 20 cycles with WE, RE and D at every phase of the clock
alterparam skew = 5n
alterparam back = 47.3n
alterparam first = 0
alterparam second = 1
save all
reset
tran 3.7p 230n
.endc

.include $ROOT/build/soa/clock_gate.spice

.control
* The gates', registers' and clock buffer's own devices; the kit pin drivers are the bench's
let margin = soa_margin_thin_nmos
set margin_worst = "$soa_worst_thin_nmos"
if soa_margin_thin_pmos lt margin
  let margin = soa_margin_thin_pmos
  set margin_worst = "$soa_worst_thin_pmos"
end
let clock_to_gclk_rise_ns = $clock_to_gclk_rise * 1e9
let clock_to_gclk_fall_ns = $clock_to_gclk_fall * 1e9
let clock_to_gclk_ns = clock_to_gclk_rise_ns
if clock_to_gclk_fall_ns gt clock_to_gclk_ns
  let clock_to_gclk_ns = clock_to_gclk_fall_ns
end
let setup_ns = $setup * 1e9
let hold_ns = $hold * 1e9
echo "clock_to_gclk_rise_ns = $&clock_to_gclk_rise_ns"
echo "clock_to_gclk_fall_ns = $&clock_to_gclk_fall_ns"
echo "clock_to_gclk_ns = $&clock_to_gclk_ns"
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "margin_worst: $margin_worst"
echo "margin_v = $&margin"
echo "soa_worst: $soa_worst"
echo "soa_margin_v = $&soa_margin"
.endc
.end
