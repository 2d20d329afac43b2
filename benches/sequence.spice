* preset and en from sources with the sequencer's timing, and arm held low; the including deck sets .param
* enable_at, a rising clk edge
vpresetsource presetsource 0 pwl(0 {settled*vdd} 5u {vdd} {enable_at-20u} {vdd} {enable_at-20u+1n} 0)
rpreset presetsource preset 1k
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
renable enablesource en 1k
varmsource armsource 0 0
rarm armsource arm 1k
