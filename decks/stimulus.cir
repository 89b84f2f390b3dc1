* Stimulus of a lane: a delay lane's point, and the input edges of every lane
*@ delay
  * lane %LANE%: %CELL% %ARC%, %STATE%
  let load = %LANE%_load[run]
  alter c%LANE%load = $&load
  let ramp = %LANE%_ramp[run]
*@ phase
  let %LANE%_%PHASE% = p%SLOT%
*@ edge
  let %LANE%_%EDGE% = %LANE%_%PHASE% + %EDGE_OFFSET%
  let %LANE%_%EDGE%_end = %LANE%_%EDGE% + %RAMP%
*@ points
$&%LANE%_%EDGE% %FROM% $&%LANE%_%EDGE%_end %TO%
*@ pin
  alter @v%LANE%%PIN%[pwl] = [ %POINTS% ]
