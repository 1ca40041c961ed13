Two-level pulse pair for the measure.py tests
* In level 0 PULSEP is high from 2.010 to 4.010 ns and PULSEN from 2.040 to 3.960 ns, so D is 80 ps.
* In level 1 PULSEP is high from 12.010 to 13.910 ns and PULSEN from 12.000 to 14.010 ns, so D is -110 ps.
* Run it with ngspice -b and keep two_levels.dat beside it.
* CK is a PWL because ngspice skips the corners of a repeated PULSE at this step.
vck ck 0 pwl(0 0 1n 0 1.02n 1.2 6n 1.2 6.02n 0
+ 11n 0 11.02n 1.2 16n 1.2 16.02n 0)
vp pulsep 0 pwl(0 0 2n 0 2.02n 1.2 4n 1.2 4.02n 0
+ 12n 0 12.02n 1.2 13.9n 1.2 13.92n 0)
vn pulsen 0 pwl(0 0 2.03n 0 2.05n 1.2 3.95n 1.2 3.97n 0
+ 11.99n 0 12.01n 1.2 14n 1.2 14.02n 0)
.control
set num_threads=1
tran 0.5n 20n
set wr_singlescale
set wr_vecnames
wrdata two_levels.dat v(ck) v(pulsep) v(pulsen)
.endc
.end
