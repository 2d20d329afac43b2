* last clock period of a nulling run for the datasheet's plot: (out - vref)/100, p1 and p2 into last_period.txt;
* the including deck defines start and cycles as for benches/channel_figures.spice and saves v(out), v(vref),
* v(xamp.p1) and v(xamp.p2)
.control
set run_plot = $curplot
let cut-tstart = start + (cycles - 1)*20u
let cut-tstop = start + cycles*20u
cutout v(out) v(vref) v(xamp.p1) v(xamp.p2)

* cutout skips a vector it can't find and copies no vector made by let, so every one is checked
foreach node out vref xamp.p1 xamp.p2
  let points = 0
  let points = length(v($node))
  if points < 10
    echo "last_period: no window of $node"
    quit 1
  end
end
let window_error = (v(out) - v(vref))/100
wrdata last_period.txt window_error v(xamp.p1) v(xamp.p2)
setplot $run_plot
.endc
