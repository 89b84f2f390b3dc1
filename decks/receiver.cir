* Receiver charge: an ideal ramp at a clock pin, rising then falling, and the charge it
* draws to each tenth of the delay threshold
*@ deck
* ancor receiver charge: %CELL% %PIN% at %CORNER%
%MODELS%
.options %OPTIONS%
vpwr vpwr 0 %VDD%
vpin pin 0 pwl(0 0 %START% 0 %RISEN% %VDD%)
%INSTANCE%

%SUBCIRCUIT%
.control
%RUNS%
.endc
.end
*@ run
* run %RUN%: a slew of %SLEW% ns, a %RAMP% s ramp up at %START% s and down at %FALL% s
alter @vpin[pwl] = [ 0 0 %START% 0 %RISEN% %VDD% %FALL% %VDD% %FALLEN% 0 ]
tran %STEP% %STOP% 0 %STEP%
%MEASURES%
destroy all
*@ measure
meas tran q%EDGE%%LEVEL% integ i(vpin) from=%FROM% to=%TO%
echo "R %RUN% %EDGE% %LEVEL% $&q%EDGE%%LEVEL%" >> results.txt
