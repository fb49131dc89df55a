* supply and references
vdda vdda 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* control drivers
* each control reaches its block through 50 ohm and a kit buffer, as from the controller
.subckt drive_buf2 source out vdda
rsource source in 50
xbuffer in 0 0 vdda vdda out sky130_fd_sc_hd__buf_2
.ends drive_buf2

.subckt drive_buf4 source out vdda
rsource source in 50
xbuffer in 0 0 vdda vdda out sky130_fd_sc_hd__buf_4
.ends drive_buf4

* parked controls
vpark park_src 0 0
xpark park_src park vdda drive_buf2
