* Wire bench, whole chain: the clock gate's transistors, enabled, drive the scaled full
* tree with a flop at every sink; its CLK takes an ideal ramp
*@ deck
* ancor chain bench: %NET% at %CORNER%
%MODELS%
.options %OPTIONS%
vpwr vpwr 0 %VDD%
vclock clk 0 pwl(0 0 %START% 0 %END% %VDD%)

* driver, its enable held high
%DRIVER%

* wire
%WIRE%

* flops
%FLOPS%

%SUBCIRCUITS%
.control
save clk %SAVED%
%RUNS%
.endc
.end
*@ run
* run %RUN%: CLK %EDGE% at a slew of %SLEW% ns, a %RAMP% s ramp
alter @vclock[pwl] = [ %PWL% ]
tran %STEP% %STOP% 0 %STEP%
%MEASURES%
destroy all
*@ measure
meas tran delay%INDEX% trig v(clk) val=%HALF% %EDGE%=1 targ v(%NODE%) val=%HALF% %EDGE%=1
echo "R %RUN% %NAME% $&delay%INDEX%" >> results.txt
*@ start
* the pin settled before CLK falls
meas tran start%RUN% find v(%NODE%) at=%FALL%
echo "S %RUN% %NAME% $&start%RUN%" >> results.txt
