{% macro record(window_periods, freq, load) -%}
* write the last whole periods at RF for the input power, then leave the new plot current
let n = length(time)
let tend = time[n-1]
let last_period = floor(tend*freq)
let first_period = last_period - {{ window_periods }}
let mask = time ge first_period*period
let i0 = floor(n - mean(mask)*n + 0.5) - 1
let tw = time[i0,n-1]
let vw = v(rf)[i0,n-1]
let iw = i(vrf)[i0,n-1]
let ow = v(vout)[i0,n-1]
echo freq {{ freq }} > steady.window
echo start_period $&first_period >> steady.window
echo periods {{ window_periods }} >> steady.window
echo load_ohm {{ load }} >> steady.window
set tranplot = $curplot
setplot new
let time = {$tranplot}.tw
let vrf = {$tranplot}.vw
let irf = {$tranplot}.iw
let vout = {$tranplot}.ow
setscale time
set wr_singlescale
set wr_vecnames
wrdata steady.rf vrf irf vout
{%- endmacro %}
