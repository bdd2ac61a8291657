* srbuf: set-reset latch on OUTP/OUTN driving DEC, sg13_lv, VDDL
* Junction areas: the kit's MOS subcircuits compute as/ad/ps/pd from w and ng.
.subckt srbuf OUTP OUTN DEC VDDL VSS
* input inverters, alike: OUTP and OUTN see the same gates whatever DEC holds. With the
* pull-down's gate on OUTN, its Miller charge followed the last decision: 0.26 mV of history
* band at fast_hot, decisions alternating
xsn SETB OUTP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2       $ fast fall: sets DEC early
xsp SETB OUTP VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1     $ slow rise, in the reset phase
xrn RSTB OUTN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2       $ the same as xsn/xsp: equal loads on OUTP and OUTN
xrp RSTB OUTN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1
* set: pull-up
xpu DEC SETB VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=4      $ drives the flop's D and 10 fF outside
* reset: one more inverter to the pull-down
xcn RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ weak: RST only has to fall within the reset phase
xcp RST RSTB VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=3      $ fast rise: the extra stage costs 30 ps
xpd DEC RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2        $ about the pull-up's strength
* keeper: holds DEC while both are low in reset
xk1 DECB DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      $ small: little load on DEC
xk2 DECB DEC VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
xk3 DEC DECB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1     $ a fifth of the drivers, yet strong enough to
xk4 DEC DECB VDDL VDDL sg13_lv_pmos w=0.8u l=0.13u ng=1    $ restore a half-set DEC within the reset phase
.ends srbuf
