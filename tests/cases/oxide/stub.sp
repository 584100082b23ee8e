oxide measurement on a stub QVCO of known voltages
* Every net that the oxide deck reads is a source. Most sit at 0.5 V, and three carry the
* readings under test: a varactor gate (vg3_qn) swinging vg_amp about vg_dc, a pmos gate held
* at pg_dc under its source at cs_dc, and an off plate of bank I bit 5 swinging plate_amp,
* scaled by code/63, about 0.5 V. ramp (V/s) adds a slow drift to the varactor gate.
.param code=0 vc=1.3 vg_dc=1.0 vg_amp=0.9 pg_dc=0.5 cs_dc=0.5 plate_amp=1.2 ramp=0 swing=0.4

* TOP LEVEL
Vdd vdd 0 1.8
Vss vss 0 0
Vctrl vctrl 0 {vc}
Vti_p ti_p 0 0.5
Vti_n ti_n 0 0.5
Vtq_p tq_p 0 0.5
Vtq_n tq_n 0 0.5
Ven en 0 0.5
Vibias ibias 0 0.5
Vvbp vbp 0 0.5
Vb0 b0 0 0.5
Vb1 b1 0 0.5
Vb2 b2 0 0.5
Vb3 b3 0 0.5
Vb4 b4 0 0.5
Vb5 b5 0 0.5

.subckt core
Vvvb vvb 0 0.2
Vvg1_ip vg1_ip 0 0.5
Vvg2_ip vg2_ip 0 0.5
Vvg3_ip vg3_ip 0 0.5
Vvg1_in vg1_in 0 0.5
Vvg2_in vg2_in 0 0.5
Vvg3_in vg3_in 0 0.5
Vvg1_qp vg1_qp 0 0.5
Vvg2_qp vg2_qp 0 0.5
Vvg3_qp vg3_qp 0 0.5
Vvg1_qn vg1_qn 0 0.5
Vvg2_qn vg2_qn 0 0.5
Bvg3_qn vg3_qn 0 V = vg_dc + vg_amp*sin(6.2831853e9*4*time) + ramp*time
Vbd_ip bd_ip 0 0.5
Bpg_ip pg_ip 0 V = pg_dc
Vpb_ip pb_ip 0 0.5
Vbd_in bd_in 0 0.5
Vpg_in pg_in 0 0.5
Vpb_in pb_in 0 0.5
Vbd_qp bd_qp 0 0.5
Vpg_qp pg_qp 0 0.5
Vpb_qp pb_qp 0 0.5
Vbd_qn bd_qn 0 0.5
Vpg_qn pg_qn 0 0.5
Vpb_qn pb_qn 0 0.5
Bcs_i cs_i 0 V = cs_dc
Vcs_q cs_q 0 0.5
Vct_i ct_i 0 0.5
Vct_q ct_q 0 0.5
Venb enb 0 0.5
Vdtop dtop 0 0.5
Vpgb pgb 0 0.5
.ends core

.subckt bank_i
Vplate_p0 plate_p0 0 0.5
Vplate_n0 plate_n0 0 0.5
Vbias0 bias0 0 0.5
Vplate_p1 plate_p1 0 0.5
Vplate_n1 plate_n1 0 0.5
Vbias1 bias1 0 0.5
Vplate_p2 plate_p2 0 0.5
Vplate_n2 plate_n2 0 0.5
Vbias2 bias2 0 0.5
Vplate_p3 plate_p3 0 0.5
Vplate_n3 plate_n3 0 0.5
Vbias3 bias3 0 0.5
Vplate_p4 plate_p4 0 0.5
Vplate_n4 plate_n4 0 0.5
Vbias4 bias4 0 0.5
Bplate_p5 plate_p5 0 V = 0.5 + plate_amp*code/63*sin(6.2831853e9*4*time)
Vplate_n5 plate_n5 0 0.5
Vbias5 bias5 0 0.5
Vhold hold 0 0.5
.ends bank_i

.subckt bank_q
Vplate_p0 plate_p0 0 0.5
Vplate_n0 plate_n0 0 0.5
Vbias0 bias0 0 0.5
Vplate_p1 plate_p1 0 0.5
Vplate_n1 plate_n1 0 0.5
Vbias1 bias1 0 0.5
Vplate_p2 plate_p2 0 0.5
Vplate_n2 plate_n2 0 0.5
Vbias2 bias2 0 0.5
Vplate_p3 plate_p3 0 0.5
Vplate_n3 plate_n3 0 0.5
Vbias3 bias3 0 0.5
Vplate_p4 plate_p4 0 0.5
Vplate_n4 plate_n4 0 0.5
Vbias4 bias4 0 0.5
Vplate_p5 plate_p5 0 0.5
Vplate_n5 plate_n5 0 0.5
Vbias5 bias5 0 0.5
Vhold hold 0 0.5
.ends bank_q

.subckt qvco
Bi_p i_p 0 V = 0.5 + swing*sin(6.2831853e9*4*time)
Bi_n i_n 0 V = 0.5 - swing*sin(6.2831853e9*4*time)
Vq_p q_p 0 0.5
Vq_n q_n 0 0.5
xcore core
xbank_i bank_i
xbank_q bank_q
.ends qvco
xvco qvco
