* preamp: rail-to-rail input stage, NMOS and folded PMOS pairs on shared rppd loads
* Junction areas: the kit's MOS subcircuits compute as/ad/ps/pd from w and ng (fingers of
* 10 um or less, as drawn). Currents below are at the typical corner with IBIAS = 20 uA.

.subckt preamp INP INN OUTP OUTN BN BP VSWN VSWP VCAS CMC VDDH VSS

* NMOS pair
* L = 0.8 um: the threshold's roll-off turns the kit's 3 nm length mismatch into 0.53 mV of
* offset a device at slow_cold (0.68 mV at 0.6 um, 0.39 at 1 um); W.L = 104 um2 for 0.97 mV
* pair sigma from VT. 1 um cost another 8 % of the 2.2 V gain; a wider pair loads the outputs
xn1 OUTN INP TN VSS sg13_hv_nmos w=130u l=0.8u ng=13
xn2 OUTP INN TN VSS sg13_hv_nmos w=130u l=0.8u ng=13

* NMOS tail
* 15 times the 4/1 BN diode: 300 uA
xtn TN BN VSS VSS sg13_hv_nmos w=60u l=1u ng=15          $ L = 1 um as the diode, 0.4 V of headroom

* PMOS pair
* L = 1 um for the same reason: 0.44 mV a 3 nm length step at slow_cold (0.58 mV at 0.8 um);
* hv PMOS is weak, so 560 um holds gm/Id near 9 at 300 uA a device at low common mode.
* The longer pair also widened the 0.2 V bandwidth (0.63 to 0.82 GHz at slow_cold)
xp1 FA INP TP VDDH sg13_hv_pmos w=560u l=1u ng=56
xp2 FB INN TP VDDH sg13_hv_pmos w=560u l=1u ng=56

* PMOS tail
* 15 times the 10/1 BP diode: 300 uA
xtp TP BP VDDH VDDH sg13_hv_pmos w=150u l=1u ng=15      $ L = 1 um as the diode, 0.35 V of headroom

* fold mirrors
* lv devices keep FA/FB near 0.6 V, so the PMOS pair stays saturated at 0.2 V input;
* W.L = 14 um2 keeps FA's pole near 1 GHz (L = 1 um put it at 0.5 GHz). Undegenerated they
* gave 1.5 mV of offset (sigma) at the pins at 0.2 V: a mirror passes gm/Id (9) times its
* VT step, against the PMOS pair's gm/Id of 11
xfd1 FA FA SD1 VSS sg13_lv_nmos w=20u l=0.7u ng=4
xfm1 FC1 FA SM1 VSS sg13_lv_nmos w=20u l=0.7u ng=4
xfd2 FB FB SD2 VSS sg13_lv_nmos w=20u l=0.7u ng=4
xfm2 FC2 FB SM2 VSS sg13_lv_nmos w=20u l=0.7u ng=4

* fold degeneration
* 300 ohm, 90 to 100 mV at 300 uA: gm R = 0.9 at slow_cold and 0.5 at fast_hot, so a VT step
* moves the current about 1.7 times less (0.76 to 0.90 mV of fold offset sigma at 0.2 V).
* More cost bandwidth: the PMOS pair's drain capacitance sees 1/gm + R, while the mirrors'
* own gate capacitance is bootstrapped
xrd1 SD1 VSS VSS rppd w=8u l=9u                             $ 301 ohm; 69 um2 for matching
xrm1 SM1 VSS VSS rppd w=8u l=9u
xrd2 SD2 VSS VSS rppd w=8u l=9u
xrm2 SM2 VSS VSS rppd w=8u l=9u

* fold cascodes
* hv devices take the output swing off the lv mirrors and hide their capacitance;
* VCAS puts FC1/FC2 near 0.5 V at every corner, 0.4 V over the degeneration
xfc1 OUTP VCAS FC1 VSS sg13_hv_nmos w=20u l=0.45u ng=2
xfc2 OUTN VCAS FC2 VSS sg13_hv_nmos w=20u l=0.45u ng=2

* low-CM current switch
* below VSWN it takes the idle NMOS tail, and the PMOS mirror adds it to the PMOS tail
xsn SN VSWN TN VSS sg13_hv_nmos w=100u l=0.45u ng=10     $ near the pair's size, so it takes the tail within 0.2 V
xsnd SN SN VDDH VDDH sg13_hv_pmos w=40u l=1u ng=4          $ 1:1 with xsna, 300 uA at 0.5 V overdrive
xsna TP SN VDDH VDDH sg13_hv_pmos w=40u l=1u ng=4

* high-CM current switch
* above VSWP it takes the idle PMOS tail, and the NMOS mirror adds it to the NMOS tail
xsp SP VSWP TP VDDH sg13_hv_pmos w=100u l=0.45u ng=10     $ common mode only: no offset, so minimum L
xspd SP SP VSS VSS sg13_hv_nmos w=20u l=1u ng=2            $ 1:1 with xspa
xspa TN SP VSS VSS sg13_hv_nmos w=20u l=1u ng=2

* load supply
* 32 times the BP diode: 640 uA of the 780 uA that both loads carry, so the sinks need not
* absorb the VDDH range; the resistor keeps the output common mode resistive for the loop
xtop VT BP VDDH VDDH sg13_hv_pmos w=320u l=1u ng=32
xrc VDDH VT VSS rppd w=2u l=31.3u                          $ 4.1 kohm: about 150 uA at tt

* loads
* 2.5 kohm: with the 0.8 follower, a gain of 5 to 7 pins to latch at tt; with about 100 fF on
* each output the pole sets the 0.4 to 0.7 GHz bandwidth
xrl1 VT OUTP VSS rppd w=2u l=19u                           $ w = 2 um for 0.2 % matching
xrl2 VT OUTN VSS rppd w=2u l=19u

* CMC sinks
* carry 6 to 36 percent of the load current over corners and common mode; short for a
* small drain, L = 0.6 um past the threshold's roll-off
xs1 OUTP CMC VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2
xs2 OUTN CMC VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2

* wire loads
xwop OUTP VSS cparasitic c=10f                             $ preamp to lshift, about 100 um
xwon OUTN VSS cparasitic c=10f
xwfa FA VSS cparasitic c=5f                                $ PMOS drains to the fold mirror
xwfb FB VSS cparasitic c=5f

.ends preamp
