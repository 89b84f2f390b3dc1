* ancor %TITLE%
%MODELS%
.options %OPTIONS%
%LANES%
%SUBCIRCUITS%
.control
%CONTROL%
.endc
.end
