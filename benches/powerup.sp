* powerup: VDDH and VDDL from 0 V, one after the other, clock and data running throughout;
* tramp is each supply's ramp time (the datasheet asks for 1 us or more with VDDL first)

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2 vid=50m
.param first=1
.param tbit=1.25n tfront=470p tramp=50n tgap=100n
.param thigh={first > 0.5 ? 10n : 10n+tramp+tgap}
.param tlow={first > 0.5 ? 10n+tramp+tgap : 10n}
.param tcheck={10n+2*tramp+tgap+150n} nbits=32

* supplies, each ramped once; first = 1 brings VDDH up first, first = 0 VDDL
vvddh vddh 0 pwl(0 0 {thigh} 0 {thigh+tramp} {vddh})
vvddl vddl 0 pwl(0 0 {tlow} 0 {tlow+tramp} {vdd})

* the bench's bias current comes up with VDDH
bibias vddh ibias i = 20u*max(0, min(1, v(vddh)/{vddh}))

* data: 1100 repeated from t = 0 through two 50 ohm sources, +-vid at the pins
vdata data 0 pulse(-1 1 {-62.5p} 125p 125p {2*tbit-125p} {4*tbit})
bsrcp srcp 0 v = {vcm} + {vid}*v(data)
bsrcn srcn 0 v = {vcm} - {vid}*v(data)
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock from the VDDL domain: its swing follows VDDL; 50 ohm source, 50 ps edges
vclkunit clkunit 0 pulse(0 1 {tbit/2+tfront-25p} 50p 50p {tbit/2-50p} {tbit})
bclk clksrc 0 v = v(vddl)*v(clkunit)
rclk clksrc clk 50

* trim code 0, no search; flop reset held until both supplies are up
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 0
vrstunit rstunit 0 pwl(0 0 {10n+2*tramp+tgap} 0 {10n+2*tramp+tgap+1n} 1)
brst rst_n 0 v = v(vddl)*v(rstunit)

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-4
.csparam tstop={tcheck+(nbits+2)*tbit}
.csparam tfirst={tbit/2+tfront}
.csparam tbit={tbit}
.csparam tcheck={tcheck}
.csparam nbits={nbits}
.csparam vhalf={vdd/2}

.control
save v(vddh) v(vddl) v(dec) v(xdut.lsp) v(xdut.lsn) v(xdut.xpre.fa) v(xdut.xpre.fb)
+ v(xdut.xpre.fc1) v(xdut.xpre.fc2) v(xdut.xbias.vref) v(xdut.bls) v(xdut.btrim)
tran 10p $&tstop

* sg13_lv nodes that the VDDH domain drives: their highest voltage to ground bounds every
* terminal pair of the lv devices on them (the kit rates VGS, VGD, VGB, VDS, VDB and VSB of
* sg13_lv at 1.6 V at most); the supply's own limit is 1.32 V
let lv_max_v = 0
foreach node xdut.lsp xdut.lsn xdut.xpre.fa xdut.xpre.fb xdut.xpre.fc1 xdut.xpre.fc2 xdut.xbias.vref xdut.bls xdut.btrim
  let peak = vecmax(v($node))
  if peak gt lv_max_v
    let lv_max_v = peak
  end
end

* latch common mode over the last 10 ns
let lscm = (v(xdut.lsp) + v(xdut.lsn))/2
meas tran vcm_latch_v avg lscm from=$&tcheck to=$&tstop

* nbits decisions from tcheck: clock k samples bit k of 1100...
let k = ceil((tcheck - tfirst)/tbit)
let errors = 0
repeat $&nbits
  let tdec = tfirst + k*tbit + tbit - 50p
  meas tran dk find v(dec) at=$&tdec
  let want = 0
  if k - 4*floor(k/4) lt 2
    let want = 1
  end
  let got = 0
  if dk gt vhalf
    let got = 1
  end
  if got ne want
    let errors = errors + 1
  end
  let k = k + 1
end
print lv_max_v errors
.endc
.end
