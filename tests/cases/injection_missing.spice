step measurement of the core's injection bench with the dummy hold node missing, which must fail
vcm xcore.cm 0 pwl(0 0.3 1.2u 0.3 1.21u 0.299995)
.tran 10n 3u
.include ../../benches/core_injection_measure.spice
.end
