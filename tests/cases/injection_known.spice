step measurement of the core's injection bench on known waveforms
* expected: injection_uv -2 (cm falls 5 uV, cmr 3 uV, after 1 us), common_uv -4
vcm xcore.cm 0 pwl(0 0.3 1.2u 0.3 1.21u 0.299995)
vcmr xcore.cmr 0 pwl(0 0.31 1.3u 0.31 1.31u 0.309997)
.tran 10n 3u
.include ../../benches/core_injection_measure.spice
.end
