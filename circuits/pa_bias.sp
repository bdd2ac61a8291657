* pa_bias: mirrors of IBIAS, switch levels, latch common-mode loop, VREF and BTRIM
* Junction areas: the kit's MOS subcircuits compute as/ad/ps/pd from w and ng.
* Every current here comes from IBIAS (20 uA) or, for BTRIM, from VDDL through the replica at VREF.

.subckt pa_bias IBIAS LSP LSN BN BP VSWN VSWP VCAS CMC BLS BTRIM VDDH VDDL VSS

* input diode
* 4/1 at 20 uA: the bench pin sees one diode, and BN is made apart from it
xin IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* BP reference
xbpn BP IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=1           $ 1:1 with the input diode
xbpd BP BP VDDH VDDH sg13_hv_pmos w=10u l=1u ng=1          $ the PMOS unit of every tail and source

* BN reference
xbnp BN BP VDDH VDDH sg13_hv_pmos w=10u l=1u ng=1
xbnd BN BN VSS VSS sg13_hv_nmos w=4u l=1u ng=1             $ the NMOS unit of every tail

* VSWN
* replica of the NMOS switch at its current density plus 0.4 V: the NMOS tail keeps 0.4 V
* of headroom when the switch takes it
xwnp VSWN BP VDDH VDDH sg13_hv_pmos w=5u l=1u ng=1         $ 10 uA
xwnr VSWN WN1 VSS rppd w=0.5u l=76u                       $ 40 kohm
xwnd WN1 WN1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1        $ 2.5 uA/um, as the switch
xwnc VSWN VSS cap_cmim w=10u l=10u                        $ 150 fF against the switch's gate coupling

* VCAS
* replica of a fold cascode at its current density plus 0.6 V: the lv fold mirrors keep
* 0.4 V across them over their 90 to 100 mV of degeneration whatever the corner; rppd as
* the degeneration, so the two follow each other over corners
xcap VCAS BP VDDH VDDH sg13_hv_pmos w=7.5u l=1u ng=1       $ 15 uA
xcar VCAS CA1 VSS rppd w=0.5u l=75u                       $ 39 kohm
xcad CA1 CA1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ 15 uA/um, as a cascode
xcac VCAS VSS cap_cmim w=10u l=10u

* VSWP
* replica of the PMOS switch plus 0.35 V below VDDH: the PMOS tail keeps 0.35 V of headroom,
* and VSWP stays above VSWN at slow_cold with VDDH at 3.0 V
xwpn VSWP BN VSS VSS sg13_hv_nmos w=2u l=1u ng=1           $ 10 uA
xwpr WP1 VSWP VSS rppd w=0.5u l=66u                       $ 35 kohm
xwpd WP1 WP1 VDDH VDDH sg13_hv_pmos w=4u l=0.45u ng=1      $ 2.5 uA/um, as the switch
xwpc VDDH VSWP cap_cmim w=10u l=10u

* VREF
* 20 uA into 88 k / 29.3 k from VDDL: 0.25 VDDL + 0.47 V, 0.77 V at typical; the VDDL part
* falls at slow_cold while the resistor part rises with wcs, so the two cancel there
xrfp VREF BP VDDH VDDH sg13_hv_pmos w=10u l=1u ng=1        $ 20 uA
xrf1 VDDL VREF VSS rppd w=0.5u l=169u
xrf2 VREF VSS VSS rppd w=0.5u l=56u
xrfc VREF VSS cap_cmim w=20u l=20u                        $ 600 fF: quiet reference for the OTA

* latch common-mode sense
* 2 x 20 kohm: loads each follower by 30 uA at most and leaves LSP/LSN free at the bit rate
xcs1 LSP VCS VSS rppd w=0.5u l=38.4u
xcs2 LSN VCS VSS rppd w=0.5u l=38.4u

* common-mode OTA
* hv PMOS pair at 20 uA a side sees 0.77 V on its gates; sense on the diode side, so CMC
* rises with the latch common mode and the sinks pull the preamp outputs back down
xot OTAT BP VDDH VDDH sg13_hv_pmos w=20u l=1u ng=2         $ 40 uA: slews CMC at 10 V/us
xo1 OD VCS OTAT VDDH sg13_hv_pmos w=10u l=1u ng=1          $ small gates: the sense node's pole stays above 300 MHz
xo2 CMC VREF OTAT VDDH sg13_hv_pmos w=10u l=1u ng=1
xol1 OD OD VSS VSS sg13_hv_nmos w=4u l=1u ng=1             $ L = 1 um for output resistance
xol2 CMC OD VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* loop compensation
* the dominant pole of the common-mode loop sits here
xcc CMC VSS cap_cmim w=50u l=50u                          $ 3.75 pF: 25 to 30 MHz unity gain, 62 deg at worst

* BLS
* 20 uA into the 2/1 diode that the lshift sinks copy
xlsp BLS BP VDDH VDDH sg13_hv_pmos w=10u l=1u ng=1         $ 20 uA
xlsd BLS BLS VSS VSS sg13_lv_nmos w=2u l=1u ng=1           $ 1/12.5 of an lshift sink

* BTRIM: replica of the comparator's first stage
* an input device at VREF on a copy of the clocked tail held on; its current, mirrored into
* the unit diode, sets the trim step as I_unit / g_m of the first stage, so the step follows
* the first stage over corners. L = 1 um (the pair has 0.5 um): the pair's g_m is nearly flat
* over corners while its current is not, and the longer copy tracks g_m within 5 percent at
* the latch inputs
xrtl RTAIL VDDL VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1  $ the tail scaled as the input device
xrin RMIR VREF RTAIL VSS sg13_lv_nmos w=0.5u l=1u ng=1
* 8.9:1 mirror: 2.4 uA units at tt for the 6 um pair; at the pins the step from code -1 to 0 is
* 1.3 mV at tt, 0.3 mV at slow_cold and 1.7 mV at fast_hot (dac_step, extracted core, run D)
xrmd RMIR RMIR VDDL VDDL sg13_lv_pmos w=8u l=1u ng=6
xrmo BTRIM RMIR VDDL VDDL sg13_lv_pmos w=0.9u l=1u ng=2
* unit diode: the same device as a trim_dac unit
xrdi BTRIM BTRIM VSS VSS sg13_lv_nmos w=0.4u l=3u ng=1

.ends pa_bias
