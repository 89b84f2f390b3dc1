* Lane netlist: its own supply, the held inputs, the cell and its load
*@ lane
* lane %LANE%: %CELL% %ARC%, %STATE%
v%LANE%pwr %LANE%_vpwr 0 %VDD%
%INPUTS%
%INSTANCE%
%LOAD%
*@ input
v%LANE%%PIN% %LANE%_%PIN% 0 pwl(0 %LEVEL% 1 %LEVEL%)
*@ load
c%LANE%load %LANE%_%OUTPUT% 0 1e-15
*@ sensed_load
* the load behind a 0 V source, whose current is the current into the load
v%LANE%sense %LANE%_%OUTPUT% %LANE%_%OUTPUT%_load 0
c%LANE%load %LANE%_%OUTPUT%_load 0 1e-15
