.include input_stage.spice
.include second_stage.spice
.include current_buffer.spice

.subckt opamp VDD VSS INP INN OUT Y VBN VBP VCB PDB VBS VBL
xinput VDD VSS INP INN X D VBN VBL input_stage
xsecond VDD VSS X OUT VBN PDB VBL second_stage
xbuffer VDD VSS X D Y VBP VBN VCB VBS current_buffer
.ends opamp
