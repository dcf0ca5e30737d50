* Worker test deck: an inverter of two BSIM4 devices wrapped like the kit's device subcircuits,
* one slew and two loads, both edges (copies xa0r0_j of arc 0 see the input rise, xa0f0_j see it fall).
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
Vina0r0 ina0r0 0 PWL(0 0 0.1n 0 0.2n 1.8)
Vina0f0 ina0f0 0 PWL(0 1.8 1.1n 1.8 1.2n 0)
Xa0r0_0 ina0r0 0 0 vsupply vsupply outa0r0_0 gbw_tinv
Cloada0r0_0 outa0r0_0 0 2f
Xa0f0_0 ina0f0 0 0 vsupply vsupply outa0f0_0 gbw_tinv
Cloada0f0_0 outa0f0_0 0 2f
Xa0r0_1 ina0r0 0 0 vsupply vsupply outa0r0_1 gbw_tinv
Cloada0r0_1 outa0r0_1 0 8f
Xa0f0_1 ina0f0 0 0 vsupply vsupply outa0f0_1 gbw_tinv
Cloada0f0_1 outa0f0_1 0 8f
.save ina0r0 ina0f0 outa0r0_0 outa0f0_0 outa0r0_1 outa0f0_1
.tran 1p 2.2n
.end
