* bhima: the integrator core with its wake-up sequencer

.subckt bhima VDD VSS VIN VCM IBIAS PHI1 PHI2 PD VOUT READY
xcore VDD VSS VIN VCM IBIAS PHI1 PHI2 PD rst READY VOUT bhima_core
xseq VDD VSS PHI1 PD rst READY seq
cw_rst rst VSS 5f
.ends bhima
