* Wire bench: the scaled full tree at the corner, a flop at every sink, an ideal ramp at the driver pin
*@ deck
* ancor wire bench: %NET% at %CORNER%
%MODELS%
.options %OPTIONS%
vpwr vpwr 0 %VDD%
vdriver %DRIVER% 0 pwl(0 0 %START% 0 %END% %VDD%)

* wire
%WIRE%

* flops
%FLOPS%

%SUBCIRCUITS%
.control
save %SAVED%
%RUNS%
.endc
.end
*@ resistor
r%INDEX% %FROM% %TO% %OHMS%
*@ capacitor
c%INDEX% %NODE% 0 %FARADS%
*@ run
* run %RUN%: %EDGE% at a slew of %SLEW% ns, a %RAMP% s ramp
alter @vdriver[pwl] = [ 0 %FROM% %START% %FROM% %END% %TO% ]
tran %STEP% %STOP% 0 %STEP%
%MEASURES%
destroy all
*@ measure
meas tran delay%INDEX% trig v(%DRIVER%) val=%HALF% %EDGE%=1 targ v(%NODE%) val=%HALF% %EDGE%=1
echo "R %RUN% %SINK% $&delay%INDEX%" >> results.txt
