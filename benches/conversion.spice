Conversion of the input pairs that the switching scheme serves
.param cases=11
.include benches/conversion_harness.spice
.include cells/amethyst_sampler.spice

* Input pairs, one a period after a warm-up period at mid-supply
* Each pair is set 3 ns after the clock rises, once sampled has fallen at
* every corner, and held through the conversion that follows. The cases
* are the differential -0.8, -0.4, 0, 0.4 and 0.8 V around VDD/2, in_p at
* 50 mV, VDD/4, 3 VDD/4 and VDD - 50 mV with in_n at VDD/2, in_n at
* VDD - 50 mV with in_p at VDD/2, and both inputs at 50 mV.
vsource_p source_p 0 pwl(0 {vdd/2}
+ 103n {vdd/2}       104n {vdd/2-0.4}
+ 203n {vdd/2-0.4}   204n {vdd/2-0.2}
+ 303n {vdd/2-0.2}   304n {vdd/2}
+ 403n {vdd/2}       404n {vdd/2+0.2}
+ 503n {vdd/2+0.2}   504n {vdd/2+0.4}
+ 603n {vdd/2+0.4}   604n 0.05
+ 703n 0.05          704n {vdd/4}
+ 803n {vdd/4}       804n {3*vdd/4}
+ 903n {3*vdd/4}     904n {vdd-0.05}
+ 1003n {vdd-0.05}   1004n {vdd/2}
+ 1103n {vdd/2}      1104n 0.05)
vsource_n source_n 0 pwl(0 {vdd/2}
+ 103n {vdd/2}       104n {vdd/2+0.4}
+ 203n {vdd/2+0.4}   204n {vdd/2+0.2}
+ 303n {vdd/2+0.2}   304n {vdd/2}
+ 403n {vdd/2}       404n {vdd/2-0.2}
+ 503n {vdd/2-0.2}   504n {vdd/2-0.4}
+ 603n {vdd/2-0.4}   604n {vdd/2}
+ 703n {vdd/2}       704n {vdd/2}
+ 803n {vdd/2}       804n {vdd/2}
+ 903n {vdd/2}       904n {vdd/2}
+ 1003n {vdd/2}      1004n {vdd-0.05}
+ 1103n {vdd-0.05}   1104n 0.05)

* Sampler with its DAC, drivers and SAR logic
xbench clock_source source_p source_n plate_p plate_n sampled vdd vnext 0 conversion_bench
+ driver_unit={driver_unit} logic_edge={logic_edge}
.end
