* input, reference and precharge diodes

.subckt diode_pair in ref pre vss
* W0p68L0p68 keeps the recombination base current and its flicker noise low at 250 pA
XQin vss vss in sky130_fd_pr__pnp_05v5_W0p68L0p68
XQref vss vss ref sky130_fd_pr__pnp_05v5_W0p68L0p68
* replica fed from the bias during precharge
XQpre vss vss pre sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends diode_pair

.subckt ladder_diodes lad_low lad_zero lad_ref lad_high vss
* same device as the pair, because an area ratio is not PTAT at picoamps in this kit
XQlow vss vss lad_low sky130_fd_pr__pnp_05v5_W0p68L0p68
XQzero vss vss lad_zero sky130_fd_pr__pnp_05v5_W0p68L0p68
XQref vss vss lad_ref sky130_fd_pr__pnp_05v5_W0p68L0p68
XQhigh vss vss lad_high sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends ladder_diodes
