* Lane netlist: its own supply, the held inputs, the cell and its load
*@ lane
* lane %LANE%: %CELL% %ARC%, %STATE%
v%LANE%pwr %LANE%_vpwr 0 %VDD%
%INPUTS%
%INSTANCE%
c%LANE%load %LANE%_%OUTPUT% 0 1e-15
*@ input
v%LANE%%PIN% %LANE%_%PIN% 0 pwl(0 %LEVEL% 1 %LEVEL%)
