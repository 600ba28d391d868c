* CLOCK TO GCLK, SETUP AND HOLD OF WE
* Keep a line above .control: in an included file that begins with .control, ngspice takes
* an unquoted ' $name' to the end of its line for a comment
.control
* Scalars carried from one run to the next are variables: a vector lives in its run's plot
save v(vdd) v(clk) v(we) v(gclk)

* CLOCK TO GCLK
* WE 5 ns ahead of the edge; GCLK rises with the clock and falls with it
tran 20p 20n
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
* Each search halves its interval 8 times, from a failing time to a passing one; the
* figure is the time between the pins at the passing end. Every run takes steps of at most
* 20 ps, which the solver shortens in the edges, and trial times lie 0.37 ps off the
* picosecond grid, so that no source edge falls on half a step: such an edge stopped the
* solver (timestep too small).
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
  repeat 9
    let value = floor(($low + $high) / 2e-12) * 1e-12 + 0.37e-12
    if $count eq 8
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
    tran 20p 16n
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
    if $count eq 8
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

.endc

.control
* FIGURES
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
.endc
