Device voltages over the input cases and a conversion
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.param period=100n
.param fin={31/64/period}

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* Input cases, one a period, changed 25 ns into hold
* 0 and VDD, the VDD-to-0 step, both range ends, both inputs at 0 then
* VDD across the conversion, then three periods of the full-scale tone.
vstep_p step_p 0 pwl(0 {vdd/2}
+ 75n {vdd/2} 76n 0 175n 0 176n {vdd} 275n {vdd} 276n 0
+ 375n 0 376n {vdd/2+0.4} 475n {vdd/2+0.4} 476n {vdd/2-0.4}
+ 575n {vdd/2-0.4} 576n 0 675n 0 676n {vdd} 775n {vdd} 776n {vdd/2})
vstep_n step_n 0 pwl(0 {vdd/2}
+ 75n {vdd/2} 76n {vdd} 175n {vdd} 176n 0 275n 0 276n {vdd}
+ 375n {vdd} 376n {vdd/2-0.4} 475n {vdd/2-0.4} 476n {vdd/2+0.4}
+ 575n {vdd/2+0.4} 576n 0 675n 0 676n {vdd} 775n {vdd} 776n {vdd/2})
bsource_p source_p 0 v=v(step_p)+(time>776n)*0.4*sin(2*pi*fin*(time-776n))
bsource_n source_n 0 v=v(step_n)-(time>776n)*0.4*sin(2*pi*fin*(time-776n))

* MSB of both DACs at vss from 10 to 40 ns into the hold of the 0 V
* period, then back at VDD before the clock rises
vdown down 0 pwl(0 0 660n 0 660.2n {vdd} 690n {vdd} 690.2n 0)

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1
save all
tran 100p 1.1u 0 200p uic

* Write every node for the device check
set wr_vecnames
set wr_singlescale
wrdata stress.txt all
.endc
.end
