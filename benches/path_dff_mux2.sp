* Register path ug_dfrq_1 to ug_mux2_1 to ug_dfrq_1: CLK to Q plus MUX2 delay plus setup

* SETTINGS
* The control loop sets unit, sep and old before each run
.param unit=1n sep={unit} old=0 ramp={0.02*unit}
.param start_unit=1n growth=4 probe_tries=5
.param units_per_clk2q=8 reference_units=1
* The step limit follows the unit. With a limit of four CLK to Q times ngspice stepped over the
* clock buffer's edge at ff, and the launch register missed its capture.
.param steps_per_unit=100
.param high_multiple=3
.param push_out=0.1 settle_share=0.1
.param bisection_steps=10 $ the bracket ends a 512th of the arrival wide
.csparam vdd={vdd}
.csparam start_unit={start_unit}
.csparam growth={growth}
.csparam probe_tries={probe_tries}
.csparam units_per_clk2q={units_per_clk2q}
.csparam steps_per_unit={steps_per_unit}
.csparam reference_units={reference_units}
.csparam high_multiple={high_multiple}
.csparam push_out={push_out}
.csparam settle_share={settle_share}
.csparam bisection_steps={bisection_steps}

vvdd vdd 0 {vdd}

* STIMULUS
* Reset until half a unit, two shared clock edges at 1 and 2 units set both registers to the old bit,
* D flips at 2.6 units, the launch clock rises at 3 units and the capture clock sep later
vrst rst 0 pwl(0 0 {0.5*unit} 0 {0.5*unit+ramp} {vdd})
vd d1 0 pwl(0 {old*vdd} {2.6*unit} {old*vdd} {2.6*unit+ramp} {(1-old)*vdd})
vck1 ck1 0 pwl(0 0 {unit} 0 {unit+ramp} {vdd} {1.5*unit} {vdd} {1.5*unit+ramp} 0
+ {2*unit} 0 {2*unit+ramp} {vdd} {2.5*unit} {vdd} {2.5*unit+ramp} 0
+ {3*unit} 0 {3*unit+ramp} {vdd})
vck2 ck2 0 pwl(0 0 {unit} 0 {unit+ramp} {vdd} {1.5*unit} {vdd} {1.5*unit+ramp} 0
+ {2*unit} 0 {2*unit+ramp} {vdd} {2.5*unit} {vdd} {2.5*unit+ramp} 0
+ {3*unit+sep} 0 {3*unit+sep+ramp} {vdd})

* CLOCK BUFFERS
xbuf1 ck1 c1 vdd 0 ug_bufclk_1
xbuf2 ck2 c2 vdd 0 ug_bufclk_1

* PATH
* The shift path of the PISO: Q of the previous bit into A0 with S low
xlaunch d1 c1 rst q1 vdd 0 ug_dfrq_1
xmux q1 0 0 d2 vdd 0 ug_mux2_1
xcapture d2 c2 rst q2 vdd 0 ug_dfrq_1
xload q2 0 0 y vdd 0 ug_mux2_1

.control
set num_threads=1

* VECTORS
* Every vector is made before the first run, in the constant plot, so it outlives each run's own plot
let half = vdd/2
let band = settle_share*vdd
let settled = 0.01*vdd
let time_unit = start_unit
let scaled = 0
let probes = 0
let separation = 0
let trial = 0
let holds = 1
let old_level = 0
let new_level = 0
let captured = 0
let meets = 0
let launch_s = 0
let mux_s = 0
let capture_s = 0
let limit_s = 0
let low = 0
let high = 0
let worst_path = 0
let worst_launch = 0
let worst_mux = 0
let worst_capture = 0
let last_trial = bisection_steps + 2

foreach old_bit 0 1
  let old_level = $old_bit*vdd
  let new_level = vdd - old_level
  let trial = 0

  while trial le last_trial
    * SEPARATION
    * Trial 0 is the reference far from setup, 1 and 2 the ends of the bracket, the rest the bisection
    if trial eq 0
      let separation = reference_units*time_unit
    end
    if trial eq 1
      let separation = low
    end
    if trial eq 2
      let separation = high
    end
    if trial gt 2
      let separation = (low + high)/2
    end

    * RUN
    let t_flip = 2.6*time_unit
    let t_capture = 3*time_unit + separation
    let t_early = t_capture + 0.6*time_unit
    let t_end = t_capture + 0.9*time_unit
    let t_stop = t_capture + time_unit
    let t_max = time_unit/steps_per_unit
    alterparam unit = $&time_unit
    alterparam sep = $&separation
    alterparam old = $old_bit
    reset
    tran $&t_max $&t_stop 0 $&t_max

    * STATES
    * Both registers held the old bit before the launch, and both took the new one and settled
    meas tran q1_set find v(q1) at=$&t_flip
    meas tran q2_set find v(q2) at=$&t_flip
    meas tran q1_end find v(q1) at=$&t_end
    meas tran q2_end find v(q2) at=$&t_end
    meas tran q2_early find v(q2) at=$&t_early
    let captured = abs(q1_set - old_level) lt band and abs(q2_set - old_level) lt band and abs(q1_end - new_level) lt band and abs(q2_end - new_level) lt band and abs(q2_end - q2_early) lt settled
    let meets = 0

    * DELAYS
    * Measured only after a capture, so no measure fails and voids the run
    if captured
      meas tran launch trig v(c1) val=$&half rise=1 td=$&t_flip targ v(q1) val=$&half cross=1 td=$&t_flip
      meas tran mux trig v(q1) val=$&half cross=1 td=$&t_flip targ v(d2) val=$&half cross=1 td=$&t_flip
      meas tran capture trig v(c2) val=$&half rise=1 td=$&t_flip targ v(q2) val=$&half cross=1 td=$&t_flip
      if trial eq 0
        let launch_s = launch
        let mux_s = mux
        let capture_s = capture
      end
      let meets = capture le limit_s
    end
    destroy all

    * REFERENCE
    * The probe runs grow the unit from a small start until the registers capture, then the unit
    * follows the launch CLK to Q and the reference runs again
    if trial eq 0
      if scaled
        if not captured
          echo "path_dff_mux2 unmeasured: old bit $old_bit not captured at the reference separation $&separation s"
          let holds = 0
          break
        end
        let limit_s = (1 + push_out)*capture_s
        let low = launch_s + mux_s
        let high = high_multiple*low
        let trial = 1
      else
        if captured
          let time_unit = units_per_clk2q*launch_s
          let scaled = 1
        else
          let probes = probes + 1
          if probes ge probe_tries
            echo "path_dff_mux2 unmeasured: no capture with units up to $&time_unit s"
            let holds = 0
            break
          end
          let time_unit = growth*time_unit
        end
      end
    else
      * BRACKET
      if trial eq 1
        if meets
          echo "path_dff_mux2 unmeasured: old bit $old_bit met the push-out at the low end of the bracket, $&low s"
          let holds = 0
          break
        end
      end
      if trial eq 2
        if not meets
          echo "path_dff_mux2 unmeasured: old bit $old_bit missed the push-out at the high end of the bracket, $&high s"
          let holds = 0
          break
        end
      end

      * BISECTION
      if trial gt 2
        if meets
          let high = separation
        else
          let low = separation
        end
      end
      let trial = trial + 1
    end
  end

  if not holds
    break
  end
  echo "path_dff_mux2 old bit $old_bit: path $&high s, launch $&launch_s s, mux $&mux_s s, capture $&capture_s s"

  * WORSE EDGE
  if high gt worst_path
    let worst_path = high
    let worst_launch = launch_s
    let worst_mux = mux_s
    let worst_capture = capture_s
  end
end

* FIGURES
if holds
  let path_ns = worst_path*1e9
  let launch_ns = worst_launch*1e9
  let mux_ns = worst_mux*1e9
  let setup_ns = (worst_path - worst_launch - worst_mux)*1e9
  let capture_ns = worst_capture*1e9
  echo "path_ns = $&path_ns"
  echo "launch_ns = $&launch_ns"
  echo "mux_ns = $&mux_ns"
  echo "setup_ns = $&setup_ns"
  echo "capture_ns = $&capture_ns"
end
.endc

.end
