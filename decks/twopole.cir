* Two-pole playback: each sink's response to a ramp, a first-order section a pole
*@ deck
* ancor two-pole playback: %NET% at %CORNER%, a %RISE% s ramp
.options %OPTIONS%
vramp ramp 0 pwl(0 0 %RISE% 1)

* poles
%POLES%

* sinks, each the sum of the sections weighted by its residues
%SINKS%

.control
tran %STEP% %STOP% 0 %STEP%
%MEASURES%
.endc
.end
*@ pole
* pole %INDEX%: %POLE% /s, time constant %TAU% s
epole%INDEX% drive%INDEX% 0 ramp 0 1
rpole%INDEX% drive%INDEX% pole%INDEX% 1k
cpole%INDEX% pole%INDEX% 0 %CAPACITANCE%
*@ term
e%NAME%_%INDEX% %TO% %FROM% pole%INDEX% 0 %RESIDUE%
*@ measure
meas tran time%INDEX% when v(%NODE%)=0.5 rise=1
echo "R 1 %SINK% $&time%INDEX%" >> results.txt
