skew measurement on edges of known delay
* V_SW rises 4 ns into every 500 ns period from 25.5 us on, so the edges sit
* where the loop measures them. Each slice falls as V_SW rises and rises as
* it falls, rise_* and fall_* picoseconds after V_SW's own midpoint.

.param rise_fix=0 fall_fix=0 rise_half=0 fall_half=0 rise_b4=0 fall_b4=0
.param rise_b3=0 fall_b3=0 rise_b2=0 fall_b2=0 rise_b1=0 fall_b1=0 rise_b0=0 fall_b0=0
.param drive_fix=1 drive_half=0 drive_b4=0 drive_b3=0 drive_b2=0 drive_b1=0 drive_b0=0
.param stuck_b2=0
.param t0=25.504u vdd5=5

vsw vsw 0 pulse(0 {vdd5} {t0} 2.5n 2.5n 197.5n 500n)
rsw vsw 0 1k
vhalf5 half5 0 {vdd5/2}

* slices, 3.5 ns edges
.subckt slices VSS
.param td_fix={t0 - 0.5n + rise_fix*1p} pw_fix={196.5n + (fall_fix - rise_fix)*1p}
.param td_half={t0 - 0.5n + rise_half*1p} pw_half={196.5n + (fall_half - rise_half)*1p}
.param td_b4={t0 - 0.5n + rise_b4*1p} pw_b4={196.5n + (fall_b4 - rise_b4)*1p}
.param td_b3={t0 - 0.5n + rise_b3*1p} pw_b3={196.5n + (fall_b3 - rise_b3)*1p}
.param td_b2={t0 - 0.5n + rise_b2*1p + stuck_b2} pw_b2={196.5n + (fall_b2 - rise_b2)*1p}
.param td_b1={t0 - 0.5n + rise_b1*1p} pw_b1={196.5n + (fall_b1 - rise_b1)*1p}
.param td_b0={t0 - 0.5n + rise_b0*1p} pw_b0={196.5n + (fall_b0 - rise_b0)*1p}
vfix b_fix VSS pulse({vdd5} 0 {td_fix} 3.5n 3.5n {pw_fix} 500n)
vhalf b_half VSS pulse({vdd5} 0 {td_half} 3.5n 3.5n {pw_half} 500n)
vb4 b4 VSS pulse({vdd5} 0 {td_b4} 3.5n 3.5n {pw_b4} 500n)
vb3 b3 VSS pulse({vdd5} 0 {td_b3} 3.5n 3.5n {pw_b3} 500n)
vb2 b2 VSS pulse({vdd5} 0 {td_b2} 3.5n 3.5n {pw_b2} 500n)
vb1 b1 VSS pulse({vdd5} 0 {td_b1} 3.5n 3.5n {pw_b1} 500n)
vb0 b0 VSS pulse({vdd5} 0 {td_b0} 3.5n 3.5n {pw_b0} 500n)
rfix b_fix VSS 1k
rhalf b_half VSS 1k
rb4 b4 VSS 1k
rb3 b3 VSS 1k
rb2 b2 VSS 1k
rb1 b1 VSS 1k
rb0 b0 VSS 1k
.ends
xdut 0 slices

* which slices the codes drive
vdrive_fix drive_fix 0 {drive_fix}
vdrive_half drive_half 0 {drive_half}
vdrive_b4 drive_b4 0 {drive_b4}
vdrive_b3 drive_b3 0 {drive_b3}
vdrive_b2 drive_b2 0 {drive_b2}
vdrive_b1 drive_b1 0 {drive_b1}
vdrive_b0 drive_b0 0 {drive_b0}

.control
set num_threads=1
tran 1n 27.6u 0 10n
let t_from = 25.45u
let periods = 4
let level5 = v(half5)[0]
let driven = vector(7)
let driven[0] = v(drive_fix)[0]
let driven[1] = v(drive_half)[0]
let driven[2] = v(drive_b4)[0]
let driven[3] = v(drive_b3)[0]
let driven[4] = v(drive_b2)[0]
let driven[5] = v(drive_b1)[0]
let driven[6] = v(drive_b0)[0]
.endc

.include ../../tools/skew.inc

.end
