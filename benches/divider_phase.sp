two bits of rx_divider2, opposite start states, in phase after one reset

Vdd vdd 0 {vdd}

* 8 GHZ CLOCK
Vck ck_src 0 pulse(0 {vdd} 100p 10p 10p 52.5p 125p)
Vckb ckb_src 0 pulse({vdd} 0 100p 10p 10p 52.5p 125p)
Xck1 0 vdd ck_src ck_n INVx2_ASAP7_75t_SL
Xck2 0 vdd ck_n ck8 INVx4_ASAP7_75t_SL
Xckb1 0 vdd ckb_src ckb_n INVx2_ASAP7_75t_SL
Xckb2 0 vdd ckb_n ck8b INVx4_ASAP7_75t_SL

* RESET
* Low at start so that both bits run from their opposite states, then one pulse released
* half way between rising edges of ck8.
Vrst rst_src 0 pwl(0 0 600p 0 615p {vdd} 1040p {vdd} 1055p 0)
Xrst1 0 vdd rst_src rst_n INVx1_ASAP7_75t_SL
Xrst2 0 vdd rst_n rst INVx2_ASAP7_75t_SL

* BIT A
Xdiv4_a ck8 ck8b rst ck4_a ck4b_a vdd 0 rx_divider2
Xdiv2_a ck4b_a ck4_a rst ck2_a ck2b_a vdd 0 rx_divider2
Cdmx4_a ck4_a 0 0.6f
Cdmx2_a ck2_a 0 0.6f

* BIT B
Xdiv4_b ck8 ck8b rst ck4_b ck4b_b vdd 0 rx_divider2
Xdiv2_b ck4b_b ck4_b rst ck2_b ck2b_b vdd 0 rx_divider2
Cdmx4_b ck4_b 0 0.6f
Cdmx2_b ck2_b 0 0.6f

* OPPOSITE START STATES
.ic v(xdiv4_a.c)=0 v(xdiv4_a.cb)={vdd} v(xdiv4_b.c)={vdd} v(xdiv4_b.cb)=0
.ic v(xdiv2_a.c)=0 v(xdiv2_a.cb)={vdd} v(xdiv2_b.c)={vdd} v(xdiv2_b.cb)=0

.control
set num_threads=1
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
tran 0.5p 2.2n

* RUN CHECK
let tlast = time[length(time)-1]
if tlast lt 2.19n
  echo "simulation stopped early at $&tlast"
  quit 1
end
let vth = v(vdd)[0]/2

* BEFORE RESET
let a4 = -1
let b4 = -1
let a2 = -1
let b2 = -1
meas tran a4 when v(ck4_a)=vth rise=1 from=300p
meas tran b4 when v(ck4_b)=vth rise=1 from=300p
meas tran a2 when v(ck2_a)=vth rise=1 from=200p
meas tran b2 when v(ck2_b)=vth rise=1 from=200p
let measure_failures = (a4 lt 0) + (b4 lt 0) + (a2 lt 0) + (b2 lt 0)
let before4 = abs(a4 - b4)
let before2 = abs(a2 - b2)
let phase_before_ps = 1e12*before4
if before2 gt before4
  let phase_before_ps = 1e12*before2
end

* AFTER RESET, THIRD RISING EDGE OF EACH CLOCK
let a4r = -1
let b4r = -1
let a2r = -1
let b2r = -1
meas tran a4r when v(ck4_a)=vth rise=3 from=1100p
meas tran b4r when v(ck4_b)=vth rise=3 from=1100p
meas tran a2r when v(ck2_a)=vth rise=2 from=1100p
meas tran b2r when v(ck2_b)=vth rise=2 from=1100p
let measure_failures = measure_failures + (a4r lt 0) + (b4r lt 0) + (a2r lt 0) + (b2r lt 0)
let after4 = abs(a4r - b4r)
let after2 = abs(a2r - b2r)
let phase_error_ps = 1e12*after4
if after2 gt after4
  let phase_error_ps = 1e12*after2
end
if measure_failures gt 0
  let phase_error_ps = 1000
end

echo "phase_before_ps = $&phase_before_ps"
echo "phase_error_ps = $&phase_error_ps"
echo "measure_failures = $&measure_failures"
.endc
.end
