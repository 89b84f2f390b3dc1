* Trial of a constraint lane: one offset a run, its edges and the measures that judge it
*@ step
  * lane %LANE%: %CELL% %ARC%, %STATE%
  let load = %LANE%_load[run]
  alter c%LANE%load = $&load
  let rr = %LANE%_rramp[run]
  let cr = %LANE%_cramp[run]
  * offsets are stored 10 ns up, because compose reads "a -b" as a difference
  let %LANE%_off = %LANE%_offset[run] - 1e-8
*@ clock
  * an idle run put away moves its edges 1 s on, past the run's end
  let %LANE%_clock = %LANE%_trial + clock_at%SLOT% + %LANE%_away[run]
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
  * a failed meas leaves the 1 s set here, which the planner reads as no switch
  let %LANE%_figure = 1
  let %LANE%_final = %OUT_LEVEL%
  meas tran %LANE%_figure trig v(%LANE%_%TRIGGER%) val=%IN_LEVEL% %TRIGGER_EDGE%=1 td=$&%LANE%_trial targ v(%LANE%_%OUT%) val=%OUT_LEVEL% %OUT_EDGE%=1 td=$&%LANE%_trial
  meas tran %LANE%_final find v(%LANE%_%OUT%) at=$&tend
*@ stand_high
  * disturbance of an output that stands high: its lowest level
  let %LANE%_figure = 0
  let %LANE%_final = 0
  meas tran %LANE%_figure min v(%LANE%_%OUT%) from=$&%LANE%_%FROM% to=$&tend
  meas tran %LANE%_final find v(%LANE%_%OUT%) at=$&tend
*@ stand_low
  * disturbance of an output that stands low: its highest level
  let %LANE%_figure = %VDD%
  let %LANE%_final = %VDD%
  meas tran %LANE%_figure max v(%LANE%_%OUT%) from=$&%LANE%_%FROM% to=$&tend
  meas tran %LANE%_final find v(%LANE%_%OUT%) at=$&tend
*@ stand_from_low
  * an output that stands low from the trigger's crossing on: its level at the crossing,
  * interpolated between time points, or its highest level after it; a measure that
  * fails leaves the supply here
  let %LANE%_crossed = 1
  let %LANE%_at = %VDD%
  let %LANE%_figure = %VDD%
  let %LANE%_final = %VDD%
  meas tran %LANE%_crossed when v(%LANE%_%TRIGGER%)=%IN_LEVEL% %TRIGGER_EDGE%=1 td=$&%LANE%_trial
  meas tran %LANE%_at find v(%LANE%_%OUT%) at=$&%LANE%_crossed
  meas tran %LANE%_figure max v(%LANE%_%OUT%) from=$&%LANE%_crossed to=$&tend
  if %LANE%_at gt %LANE%_figure
    let %LANE%_figure = %LANE%_at
  end
  meas tran %LANE%_final find v(%LANE%_%OUT%) at=$&tend
*@ result
  echo "C $&run %LANE% offset=$&%LANE%_off figure=$&%LANE%_figure final=$&%LANE%_final" >> %RESULTS%
