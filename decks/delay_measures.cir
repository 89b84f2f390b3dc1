* Measures of a delay lane, each vector named after its Liberty quantity
*@ delay
  meas tran %LANE%_%NAME% trig v(%LANE%_%IN%) val=%IN_LEVEL% %IN_EDGE%=1 td=$&%LANE%_%PHASE% targ v(%LANE%_%OUT%) val=%OUT_LEVEL% %OUT_EDGE%=1 td=$&%LANE%_%PHASE%
*@ slew
  meas tran %LANE%_%NAME% trig v(%LANE%_%OUT%) val=%FIRST% %EDGE%=1 td=$&%LANE%_%PHASE% targ v(%LANE%_%OUT%) val=%SECOND% %EDGE%=1 td=$&%LANE%_%PHASE%
*@ charge
  meas tran %LANE%_%NAME% integ i(v%LANE%%PIN%) from=$&%LANE%_%PHASE% to=$&%LANE%_%NEXT%
*@ result
  echo "R $&run %LANE% %FIELDS%" >> %RESULTS%
*@ field
%QUANTITY%=$&%LANE%_%NAME%
*@ waveform_reference
  meas tran %LANE%_%NAME%_ref when v(%LANE%_%IN%)=%IN_LEVEL% %IN_EDGE%=1 td=$&%LANE%_%PHASE%
*@ waveform_past
  meas tran %LANE%_%NAME%_past when v(%LANE%_%OUT%)=%LEVEL% %OUT_EDGE%=1 td=$&%LANE%_%NAME%_ref
*@ waveform_early
  meas tran w_t when v(%LANE%_%OUT%)=%LEVEL% %OUT_EDGE%=LAST from=$&%LANE%_%NAME%_ref to=$&%LANE%_%NAME%_past
  meas tran w_i find i(v%LANE%sense) when v(%LANE%_%OUT%)=%LEVEL% %OUT_EDGE%=LAST from=$&%LANE%_%NAME%_ref to=$&%LANE%_%NAME%_past
  let w_d = w_t - %LANE%_%NAME%_ref
  echo "W $&run %LANE% %NAME% %INDEX% $&w_d $&w_i" >> %RESULTS%
*@ waveform_level
  meas tran w_t when v(%LANE%_%OUT%)=%LEVEL% %OUT_EDGE%=1 td=$&%LANE%_%NAME%_ref
  meas tran w_i find i(v%LANE%sense) when v(%LANE%_%OUT%)=%LEVEL% %OUT_EDGE%=1 td=$&%LANE%_%NAME%_ref
  let w_d = w_t - %LANE%_%NAME%_ref
  echo "W $&run %LANE% %NAME% %INDEX% $&w_d $&w_i" >> %RESULTS%
*@ waveform_first
  let %LANE%_%NAME%_first = w_t
*@ waveform_timed
  let w_a = %LANE%_%EDGE% + %FRACTION% * (%LANE%_%NAME%_first - %LANE%_%EDGE%)
  meas tran w_i find i(v%LANE%sense) at=$&w_a
  let w_d = w_a - %LANE%_%NAME%_ref
  echo "W $&run %LANE% %NAME% %INDEX% $&w_d $&w_i" >> %RESULTS%
*@ waveform_clear
  unlet w_t w_i w_d w_a
