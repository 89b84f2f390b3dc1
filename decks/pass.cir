* Pass of a session: run vectors, the run loop, the planner call
*@ pass
* ancor %SESSION% pass %PASS%
.control
* A sourced deck adds an empty circuit of its own. Circuits are numbered newest
* first, so after pass P the loaded one is number P + 1.
setcirc %CIRCUIT%
%LOOP%
shell %PLANNER%
source %NEXT_PASS%
.endc
*@ end
* ancor %SESSION% end
.control
echo "ancor: session done"
.endc
*@ loop
%VECTORS%
let run = 0
while run < %RUNS%
  let stop = tstop[run]
%TRIAL_CLOCKS%
  let tend = stop - 0.1e-9
%PHASES%
%STIMULI%
  tran 1e-12 $&stop 0 %MAX_STEP%
%MEASURES%
  destroy all
  let run = run + 1
  echo "ancor: pass %PASS% run $&run of %RUNS%"
end
*@ trial_clock
  let clock_at%SLOT% = pre%SLOT%[run]
*@ phase
  let p%SLOT% = phase%SLOT%[run]
