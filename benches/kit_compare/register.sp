* Kit comparison of a register: {{cell}}, {{what}}, {{corner}} at {{vdd}} V and {{temp}} C
.lib cornerMOSlv.lib mos_{{process}}
.temp {{temp}}
{{includes}}
.param v={{vdd}} p={{settle}} rf={{ramp}} te={{te}} m=0

* SUPPLIES
vdut vdd_dut 0 {{vdd}}
vrest vdd 0 {{vdd}}

* DRIVERS
* Each pin is driven by the library's buffer, and a sense source gives the charge that enters the pin
vsrc_d src_d 0 {{d_wave}}
vsrc_clk src_clk 0 {{clk_wave}}
vsrc_rb src_rb 0 {{rb_wave}}
{{buffers}}
vsense_d drive_d d 0
vsense_clk drive_clk clk 0
vsense_rb drive_rb rb 0

* DEVICE UNDER TEST AND ITS LOAD
{{dut}}
{{loads}}

.control
set noaskquit
{{control}}
.endc
.end

* BEGIN TIMING
tran {{step}}n {{stop}}n 0 {{step}}n
meas tran delay_rise trig v(clk) val={{mid}} td={{t2}}n rise=1 targ v(q) val={{mid}} td={{t2}}n rise=1
meas tran slew_rise trig v(q) val={{low}} td={{t2}}n rise=1 targ v(q) val={{high}} td={{t2}}n rise=1
meas tran delay_fall trig v(clk) val={{mid}} td={{t5}}n rise=1 targ v(q) val={{mid}} td={{t5}}n fall=1
meas tran slew_fall trig v(q) val={{high}} td={{t5}}n fall=1 targ v(q) val={{low}} td={{t5}}n fall=1
meas tran charge_rise integ i(vdut) from={{t2}}n to={{t3}}n
meas tran level_rise find v(q) at={{t3}}n
meas tran charge_fall integ i(vdut) from={{t5}}n to={{t6}}n
meas tran level_fall find v(q) at={{t6}}n
meas tran rb_rise integ i(vsense_rb) from={{t0}}n to={{t1}}n
meas tran d_rise integ i(vsense_d) from={{t1}}n to={{t2}}n
meas tran clk_rise integ i(vsense_clk) from={{t2}}n to={{t3}}n
meas tran clk_fall integ i(vsense_clk) from={{t3}}n to={{t4}}n
meas tran d_fall integ i(vsense_d) from={{t4}}n to={{t5}}n
meas tran clk_rise_again integ i(vsense_clk) from={{t5}}n to={{t6}}n
meas tran clk_fall_again integ i(vsense_clk) from={{t6}}n to={{t7}}n
meas tran rb_fall integ i(vsense_rb) from={{t7}}n to={{end}}n
echo TIMING $&delay_rise $&slew_rise $&charge_rise $&level_rise $&delay_fall $&slew_fall $&charge_fall $&level_fall
echo PINS $&rb_rise $&d_rise $&clk_rise $&clk_fall $&d_fall $&clk_rise_again $&clk_fall_again $&rb_fall
* END TIMING

* BEGIN SEARCH
* The least margin m at which Q takes the captured level with a clock-to-Q delay no more than
* {{push_out}} times the delay at the wide margin, by bisection between m = -reach and m = reach
let reach = {{reach}}
let band = {{band}}
let q_end = {{q_end}}
let low = 0 - reach
let high = reach
let reference = 0
let limit = 1
let m_s = 0
let passes = 0
let runs = 0
let phase = 0
let margin = 0
let pin_margin = 0
let delay_s = 0
* A measure that fails leaves these constant values in view, which fail the run
let q_delay = -1
let clk_at = -1
let d_at = -1
while phase lt 3
  if phase eq 0
    let m_s = high
  end
  if phase eq 1
    let m_s = low
  end
  if phase eq 2
    let m_s = (low + high)/2
  end
  alterparam m = $&m_s
  reset
  tran {{step}}n {{stop}}n 0 {{step}}n
  let runs = runs + 1
  meas tran q_last find v(q) at={{stop_measure}}n
  let passes = 0
  if abs(q_last - q_end) lt band
    meas tran q_delay trig v(clk) val={{mid}} td={{after}}n rise=1 targ v(q) val={{mid}} td={{after}}n {{q_edge}}=1
    meas tran clk_at when v(clk)={{mid}} rise=1 td={{after}}n
    meas tran d_at when v(d)={{mid}} {{d_edge}}=1 td={{after_d}}n
    let delay_s = q_delay
    let passes = delay_s gt 0 and delay_s le limit and clk_at gt 0 and d_at gt 0
    let margin = {{margin}}
  end
  destroy all
  if phase eq 0
    if passes
      let reference = delay_s
      let limit = {{push_out}}*reference
      let pin_margin = margin
      let phase = 1
    else
      echo UNMEASURED the wide margin $&m_s s does not capture
      let phase = 5
    end
  else
    if phase eq 1
      if passes
        echo UNMEASURED the register still captures at a margin of $&m_s s
        let phase = 5
      else
        let phase = 2
      end
    else
      if passes
        let high = m_s
        let pin_margin = margin
      else
        let low = m_s
      end
      if high - low le {{resolution}}*reference
        let phase = 3
      end
      if runs ge {{most_runs}}
        echo UNMEASURED the bisection took $&runs runs
        let phase = 5
      end
    end
  end
end
if phase eq 3
  echo SEARCH {{kind}} $&high $&pin_margin $&reference $&runs
end
* END SEARCH

* BEGIN LEAKAGE
{{alters}}
tran {{step}}n {{stop}}n 0 {{step}}n
{{finds}}
echo NODES {{state}} {{values}}
destroy all
* END LEAKAGE
