* Trial of a constraint lane: one search step a run, its edges and its check
*@ search
let %LANE%_ref = 1
let %LANE%_lo = 0
let %LANE%_hi = 0
*@ step
  * lane %LANE%: %CELL% %ARC%, %STATE%
  let load = %LANE%_load[run]
  alter c%LANE%load = $&load
  let rr = %LANE%_rramp[run]
  let cr = %LANE%_cramp[run]
  let %LANE%_st = %LANE%_step[run]
  * brackets are stored 10 ns up, because compose reads "a -b" as a difference
  if %LANE%_st eq low_end
    let %LANE%_lo = %LANE%_lo0[run] - 1e-8
    let %LANE%_hi = %LANE%_hi0[run] - 1e-8
  end
  let %LANE%_off = %REFERENCE_OFFSET%
  if %LANE%_st eq low_end
    let %LANE%_off = %LANE%_lo
  end
  if %LANE%_st eq high_end
    let %LANE%_off = %LANE%_hi
  end
  if (%LANE%_st gt high_end) and (%LANE%_st lt low_recheck)
    let %LANE%_off = (%LANE%_lo + %LANE%_hi) / 2
  end
  * the last bracket's ends again, one margin outside it
  if %LANE%_st eq low_recheck
    let %LANE%_off = %LANE%_lo - %RECHECK_MARGIN%
  end
  if %LANE%_st eq high_recheck
    let %LANE%_off = %LANE%_hi + %RECHECK_MARGIN%
  end
*@ clock
  let %LANE%_clock = %LANE%_trial + clock_at%SLOT%
  let %LANE%_clock_start = %LANE%_clock - rr / 2
  let %LANE%_clock_end = %LANE%_clock + rr / 2
*@ clock_points
$&%LANE%_clock_start %FROM% $&%LANE%_clock_end %TO%
*@ before
  let %LANE%_data_start = %LANE%_clock - %LANE%_off - cr / 2
  let %LANE%_data_end = %LANE%_data_start + cr
*@ after
  let %LANE%_data_start = %LANE%_clock + %LANE%_off - cr / 2
  let %LANE%_data_end = %LANE%_data_start + cr
*@ data_points
$&%LANE%_data_start %FROM% $&%LANE%_data_end %TO%
*@ pulse
  let %LANE%_pulse_start = %LANE%_clock + %LANE%_off - rr / 2
  let %LANE%_pulse_end = %LANE%_clock + %LANE%_off + rr / 2
  let %LANE%_peak = %TO%
  * a pulse narrower than its ramp becomes a triangle that stops short of the rail
  if %LANE%_pulse_start lt %LANE%_clock_end + 1e-15
    let %LANE%_clock_end = %LANE%_clock + %LANE%_off / 2
    let %LANE%_pulse_start = %LANE%_clock_end + 1e-15
    let %LANE%_peak = %FROM% + (%TO% - %FROM%) * (%LANE%_clock_end - %LANE%_clock_start) / rr
  end
*@ pulse_points
$&%LANE%_clock_start %FROM% $&%LANE%_clock_end $&%LANE%_peak $&%LANE%_pulse_start $&%LANE%_peak $&%LANE%_pulse_end %FROM%
*@ capture
  * pushout: a failed meas leaves the 1 s set here, so the trial fails
  let %LANE%_figure = 1
  let %LANE%_final = %OUT_LEVEL%
  meas tran %LANE%_figure trig v(%LANE%_%TRIGGER%) val=%IN_LEVEL% %TRIGGER_EDGE%=1 td=$&%LANE%_trial targ v(%LANE%_%OUT%) val=%OUT_LEVEL% %OUT_EDGE%=1 td=$&%LANE%_trial
  meas tran %LANE%_final find v(%LANE%_%OUT%) at=$&tend
  if %LANE%_st le reference
    let %LANE%_ref = %LANE%_figure
  end
  let %LANE%_pass = (%LANE%_final %SETTLED%) and (%LANE%_figure le %PUSHOUT% * %LANE%_ref)
*@ stand_high
  * disturbance of an output that stands high: its lowest level
  let %LANE%_figure = 0
  meas tran %LANE%_figure min v(%LANE%_%OUT%) from=$&%LANE%_%FROM% to=$&tend
  let %LANE%_pass = %LANE%_figure gt %HIGH%
*@ stand_low
  * disturbance of an output that stands low: its highest level
  let %LANE%_figure = %VDD%
  meas tran %LANE%_figure max v(%LANE%_%OUT%) from=$&%LANE%_%FROM% to=$&tend
  let %LANE%_pass = %LANE%_figure lt %LOW%
*@ narrow
  if (%LANE%_st gt high_end) and (%LANE%_st lt low_recheck)
    if %LANE%_pass
      let %LANE%_hi = %LANE%_off
    else
      let %LANE%_lo = %LANE%_off
    end
  end
  echo "C $&run %LANE% step=$&%LANE%_st offset=$&%LANE%_off pass=$&%LANE%_pass figure=$&%LANE%_figure" >> %RESULTS%
