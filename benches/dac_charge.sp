* dac_charge: each trim bit's charge into FN and FP over one integration, and the bias of every
* device in a unit's path at the decision, zero input at 1.2 V common mode, code 0
* The unit path's devices are read by name (xu, xdp, xck, xsn, xsp), so run on the schematic;
* benches/dac_charge.py reads the record.

.include ../circuits/akara_slicer.sp
.param vdd=1.2 vddh=3.3 vcm=1.2
.param tbit=1.25n tclk=100n

* supplies and bias
vvddh vddh 0 {vddh}
vvddl vddl 0 {vdd}
ibias vddh ibias 20u

* zero input through two 50 ohm sources
vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
rsrcp srcp padp 50
rsrcn srcn padn 50

* clock: 50 ohm source, 50 ps edges; the integration read starts at the rise at tclk
vclk clksrc 0 pulse(0 {vdd} 0.5n 50p 50p {tbit/2-50p} {tbit})
rclk clksrc clk 50
vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})

* code 0: bits 0 to 3 and half unit b on FP, bit 4 and half unit a on FN
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsrch srch 0 0

xdut padp padn vct ibias clk t0 t1 t2 t3 t4 srch rst_n dec dout vddh vddl 0 akara_slicer
cdec dec 0 10f
cdout dout 0 10f

.options method=gear reltol=1e-4
.tran 5p 102n 99n

.control
save v(clk) v(xdut.xcore.fn) v(xdut.xcore.fp) v(xdut.op) v(xdut.on) v(xdut.btrim)
save @n.xdut.xcore.xdac.xu0.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xu0.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xu0.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xu0.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck0.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck0.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xck0.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xck0.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsn0.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsn0.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsn0.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsn0.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsp0.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsp0.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsp0.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xu1.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xu1.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xu1.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xu1.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck1.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck1.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xck1.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xck1.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsn1.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsn1.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsn1.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsn1.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsp1.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsp1.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xu2.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xu2.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xu2.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xu2.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdp2.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck2.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck2.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xck2.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xck2.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsn2.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsn2.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsn2.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsn2.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsp2.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsp2.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsp2.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xu3.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xu3.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xu3.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xu3.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck3.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck3.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xck3.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xck3.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsn3.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsn3.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsn3.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsn3.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsp3.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsp3.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsp3.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xu4.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xu4.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xu4.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xu4.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdp4.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck4.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xck4.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xck4.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xck4.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsn4.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsn4.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsn4.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsn4.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsp4.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsp4.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsp4.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsp4.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xha.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xha.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xha.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xha.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdpa.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xcka.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xcka.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xcka.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xcka.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsna.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsna.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsna.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsna.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xspa.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xspa.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xspa.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xspa.nsg13_lv_pmos[vth]
save @n.xdut.xcore.xdac.xhb.nsg13_lv_nmos[ids] @n.xdut.xcore.xdac.xhb.nsg13_lv_nmos[vgs] @n.xdut.xcore.xdac.xhb.nsg13_lv_nmos[vds] @n.xdut.xcore.xdac.xhb.nsg13_lv_nmos[vth] @n.xdut.xcore.xdac.xdpb.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xckb.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xckb.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xckb.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xckb.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xsnb.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xsnb.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xsnb.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xsnb.nsg13_lv_pmos[vth] @n.xdut.xcore.xdac.xspb.nsg13_lv_pmos[ids] @n.xdut.xcore.xdac.xspb.nsg13_lv_pmos[vgs] @n.xdut.xcore.xdac.xspb.nsg13_lv_pmos[vds] @n.xdut.xcore.xdac.xspb.nsg13_lv_pmos[vth]
run
set wr_vecnames
set wr_singlescale
wrdata dac_charge.txt all
.endc
.end
