.subckt nepra_boost vin vss vout vg ib_boost boost_en_h
* enable inverse, vin domain
xi1p ben_b boost_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n ben_b boost_en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias stack on ib_boost (2 uA)
* native diode over the rn diode: the port's height tracks the devices, not the poly sheet
xmrb ib_boost ib_boost rn vss sky130_fd_pr__nfet_05v0_nvt w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rail vx: native followers, 3 x W 80 for droop
xmfo1 vin ib_boost vx vss sky130_fd_pr__nfet_05v0_nvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.64
xmfo2 vin ib_boost vx vss sky130_fd_pr__nfet_05v0_nvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.64
xmfo3 vin ib_boost vx vss sky130_fd_pr__nfet_05v0_nvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=4.64 ps=24.64
* pull-down replica, 1:1 with the stage: at 4:1 its single mirror unit set most of
* the boost's DC error into vg
* thin-oxide lvt so that rp sits >= 0.58 V (ss -40 C), above the pseudo-resistor's pfet
* gate drop; vx stays <= 1.5 V in every mode. L 2 against DIBL (mbp sees ~0.4 V more)
xmrp1 rp rp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrp2 rp rp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrp3 rp rp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrp4 rp rp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrm1 rp rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrm2 rp rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrm3 rp rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrm4 rp rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* class-AB stage, 4 units a side (8 uA)
xmbp1 din gp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp2 din gp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp3 din gp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp4 din gp vx vx sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn1 dk gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn2 dk gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn3 dk gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbn4 dk gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode holds mbn's drain near rn's (DIBL)
xmbc dn ib_boost dk vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* coupling, top plate on the gate; gp two units: its swing sets the burst at 125 C, vin 2.2 V
xccp gp vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xccn gn vout sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* pseudo-resistors: nfet and pfet in series
* Each gate is set by a diode replica carrying iset, so the pair's resistance is
* about 2 UT / iset: iset from kn and kq below. pfet bodies on the replica node.
xqn1 mn bnn rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 gn bpn mn rn sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn3 bnn bnn rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn4 bpn bpn rn rn sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp1 mp bnp rp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp2 gp bpp mp rp sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp3 bnp bnp rp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 2 / L 0.25: lowest drop at pA, bpp ~0.11 V above vss at ss -40 C
xqp4 bpp bpp rp rp sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* iset floor: 2 uA divided down by unit counts to ~2.5 pA
* W 1 / L 1 units, a stage's diode W 32 or 16 against a stack of units: the W/L ratio
* sets it (narrow 0.42 units put a Vt step into every ratio)
* 2 uA / 64 into kp
xk1a kp rn k1a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1b k1a rn k1b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1c k1b rn k1c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1d k1c rn k1d vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1e k1d rn k1e vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1f k1e rn k1f vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1g k1f rn k1g vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1h k1g rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 kp kp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
* / 256 into kf
xk3a kf kp k3a vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3b k3a kp k3b vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3c k3b kp k3c vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3d k3c kp k3d vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3e k3d kp k3e vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3f k3e kp k3f vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3g k3f kp k3g vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3h k3g kp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4 kf kf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
* / 48 into kq
xk5a kq kf k5a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk5b k5a kf k5b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk5c k5b kf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iset leakage part: junction replica
* an off NMOS used as an n+ junction, many times the gate nodes' own (clamps and
* precharge switches), so iset rises with the leakage it must hold at 125 C
xk6 kq vss kq vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 ad=232 as=232 pd=1600.58 ps=1600.58
* iset mirrors, 1:1
xk7 kq kq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk8 bnn kq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk9 bnp kq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk10 kn kq vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk11 kn kn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk12 bpn kn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk13 bpp kn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge switches, minimum size
xsp gp ben_b rp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn gn ben_b rn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate clamps for a shorted vout: Cc pulls each gate ~1.7 V down in ~20 ns
* lvt, gate on vss: on once a gate is a Vt below vss (vx - gp <= 1.95 V on mbp's thin
* oxide). Drains on rp, the replica's stiff node, which sits within mV of gp in
* regulation (no channel current) and keeps the clamps' own Vds near 1 V; gn sits
* ~0.2 V from rp, so xcln carries a little subthreshold current (gn -2.4 mV at ff, 125 C)
xclp rp vss gp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcln rp vss gn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pull-up mirror into vg, W 8 for its pole: at 32 um2 it cost 10 deg at 5 mA
* mpm2 7.5% wide: offsets the pull-down side's excess at 125 C (mbp's DIBL), about
* 0.35 uA into vg at 27 C
xmpm1 dn dn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpm2 vg dn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
* pull-down mirror: cascoded native
* natives keep mbp ~1 V from vx at the peak of a burst; 72 um2 for matching. Cascodes
* hold the output's drain at the diode's; L 2, as at L 1 their DIBL gave 6% more at 125 C
xmnm1 dp dp ns1 vss sky130_fd_pr__nfet_05v0_nvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnc1 din din dp vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnm2 dc dp ns2 vss sky130_fd_pr__nfet_05v0_nvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnc2 vg din dc vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* displacement guard: displaced gates outvote the EA (8 uA) on vg and relax only at
* iset, so a displacement that lasts resets the gates to their replicas
* upward: native pairs, gate against replica, summed on gy / o2; the replica halves are
* 1.375x wide, so gy falls once the mean displacement passes n UT ln 1.375 (~11 mV)
xgt1 sa rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgt2 sb rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xga1 gy gn sa vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xga2 o2 rn sa vss sky130_fd_pr__nfet_05v0_nvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgb1 gy gp sb vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgb2 o2 rp sb vss sky130_fd_pr__nfet_05v0_nvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgl1 o2 o2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgl2 gy o2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gy sits near vin until then; xs is its rail-to-rail copy (high = displaced)
xgxp xs gy vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgxn xs rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* downward: the same with the gate halves wide (a release during a brown-out stores the
* sagging replicas); xs2 high = displaced down
xgt3 sc rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgt4 sd rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc1 o3 gn sc vss sky130_fd_pr__nfet_05v0_nvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgc2 gz rn sc vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgd1 o3 gp sd vss sky130_fd_pr__nfet_05v0_nvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xgd2 gz rp sd vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xgl3 o3 o3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgl4 gz o3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgzp xs2 gz vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgzn xs2 rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* held while the boost is off: gy and gz have no other path with the bias off
xgdis2 xs2 ben_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgdis xs ben_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgyo gy boost_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgzo gz boost_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timer: cf drains at ~0.1 uA while xs or xs2 is high and refills at once when both are
* low, so only a displacement held for ~5 us trips (legal bursts last < 1 us)
xgtr cf xs gtr vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtr2 gtr xs2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtd2 cf xs2 gtd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtd cf xs gtd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgts gtd rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgtp cf boost_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgf cf vin sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* rst snaps high once cf is a |Vtp| down, then decays at ~26 nA into 0.5 pF (~10 us of
* hold at vin 2.2 V, ~40 us at 3.6 V) so vout recovers before the gates are let go
xgip rst cf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgis rst rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgid rst ben_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgr rst vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgrn gn rst rn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgrp gp rst rp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A native conducts at Vgs = 0: with the bias off these switches keep it off vg.
xsw1 ns1 ib_boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw2 ns2 ib_boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nepra_boost
