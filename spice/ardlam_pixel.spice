* ardlam_pixel: the five leaf cells

.subckt ardlam_pixel VDD VSS PD VU VM IREF OUT
xfront VDD VSS PD V1 VPL VU ardlam_front
xdiv V1 VPL VSS ardlam_divider
xadapt VDD VSS V1 VPL VM ardlam_adapt
xbuf VDD VSS V1 OUT VBN ardlam_buffer
xbias VSS IREF VBN ardlam_bias
.ends ardlam_pixel
