* Worker test deck: an inverter of two BSIM4 devices wrapped like the kit's device subcircuits,
* one slew and two loads, both edges (copies xr0_j see the input rise, xf0_j see it fall).
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
Msky130_fd_pr__nfet_01v8 d g s b gbwnch w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
Msky130_fd_pr__pfet_01v8_hvt d g s b gbwpch w={w*1u} l={l*1u}
.ends
.model gbwnch nmos level=54 version=4.5
.model gbwpch pmos level=54 version=4.5
.subckt gbw_tinv A VGND VNB VPB VPWR Y
XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
.temp 27
Vsupply vsupply 0 1.8
Vinr0 inr0 0 PWL(0 0 0.1n 0 0.2n 1.8)
Vinf0 inf0 0 PWL(0 1.8 1.1n 1.8 1.2n 0)
Xr0_0 inr0 0 0 vsupply vsupply outr0_0 gbw_tinv
Cloadr0_0 outr0_0 0 2f
Xf0_0 inf0 0 0 vsupply vsupply outf0_0 gbw_tinv
Cloadf0_0 outf0_0 0 2f
Xr0_1 inr0 0 0 vsupply vsupply outr0_1 gbw_tinv
Cloadr0_1 outr0_1 0 8f
Xf0_1 inf0 0 0 vsupply vsupply outf0_1 gbw_tinv
Cloadf0_1 outf0_1 0 8f
.save inr0 inf0 outr0_0 outf0_0 outr0_1 outf0_1
.tran 1p 2.2n
.end
