* Settling run: each constraint lane's inputs move through the edges that set its state, then every node of its cell is read
*@ control
%EDGES%
tran 1e-12 %STOP% 0 %MAX_STEP%
%MEASURES%
echo "ancor: settled"
*@ pin
alter @v%LANE%%PIN%[pwl] = [ %POINTS% ]
*@ node
meas tran s%INDEX% find v(%NODE%) at=%AT%
echo "S %NODE% $&s%INDEX%" >> %RESULTS%
