Conversion of input pairs that the switching scheme does not serve
.param cases=4
.include benches/conversion_harness.spice
.include cells/amethyst_sampler.spice

* Input pairs, one a period after a warm-up period at mid-supply
* Each pair is set 3 ns after the clock rises, once sampled has fallen at
* every corner, and held through the conversion that follows. The cases
* are both inputs at VDD - 50 mV, in_p at VDD - 50 mV with in_n at
* 0.75 VDD, both inputs at 0.75 VDD, and in_p at VDD - 50 mV with in_n at
* 0.35 VDD, where the MSB is kept and the next trial overshoots.
vsource_p source_p 0 pwl(0 {vdd/2}
+ 103n {vdd/2}         104n {vdd-0.05}
+ 203n {vdd-0.05}      204n {vdd-0.05}
+ 303n {vdd-0.05}      304n {0.75*vdd}
+ 403n {0.75*vdd}      404n {vdd-0.05})
vsource_n source_n 0 pwl(0 {vdd/2}
+ 103n {vdd/2}         104n {vdd-0.05}
+ 203n {vdd-0.05}      204n {0.75*vdd}
+ 303n {0.75*vdd}      304n {0.75*vdd}
+ 403n {0.75*vdd}      404n {0.35*vdd})

* Sampler with its DAC, drivers and SAR logic
xbench clock_source source_p source_n plate_p plate_n sampled vdd vnext 0 conversion_bench
+ driver_unit={driver_unit} logic_edge={logic_edge}
.end
