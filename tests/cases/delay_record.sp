* a record of the delay bench with known delays, for its .meas lines (benches/delay.sp)
* The clock is the bench's; DEC rises 250 ps after edge 4, falls 350 ps after edge 6, rises
* {trise} after edge 8 and falls {tfall} after edge 10 (each at VDD/2, 40 ps edges).
.param vdd=1.2 tbit=1.25n tstart=5n tfront=470p
.param trise=300p tfall=420p
vclk clk 0 pulse(0 {vdd} {tstart+tbit/2+tfront-25p} 50p 50p {tbit/2-50p} {tbit})
.param e4={tstart+4.5*tbit+tfront} e6={tstart+6.5*tbit+tfront}
.param e8={tstart+8.5*tbit+tfront} e10={tstart+10.5*tbit+tfront}
vdec dec 0 pwl(0 0 {e4+250p-20p} 0 {e4+250p+20p} {vdd} {e6+350p-20p} {vdd} {e6+350p+20p} 0
+ {e8+trise-20p} 0 {e8+trise+20p} {vdd} {e10+tfall-20p} {vdd} {e10+tfall+20p} 0)
.tran 5p {tstart+12*tbit}
*@meas delay.sp
.end
