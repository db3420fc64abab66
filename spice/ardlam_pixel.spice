* ardlam_pixel: five leaf cells and estimated wire loads

.subckt ardlam_pixel VDD VSS PD VU VM IREF OUT
xfront VDD VSS PD V1 VPL VU ardlam_front
xdiv V1 VPL VSS ardlam_divider
xadapt VDD VSS V1 VPL VM ardlam_adapt
xbuf VDD VSS V1 OUT VBN ardlam_buffer
xbias VSS IREF VBN ardlam_bias

* wire loads, estimated for a 5-by-5 MIM array pixel of about 30 um x 30 um
* VPL is kept short over the array; V1 and OUT run the pixel's height
cw_pd PD VSS 1f
cw_v1 V1 VSS 3f
cw_vpl VPL VSS 1f
cw_out OUT VSS 3f
cw_vbn VBN VSS 1f
.ends ardlam_pixel
