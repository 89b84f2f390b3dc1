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
