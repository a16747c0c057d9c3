{% macro junctions(wells) -%}
{% if wells.elements %}
* p-well and substrate junctions to the deep n-well, from the body nets and the drawn wells
{% for line in wells.params %}
{{ line }}
{% endfor %}
{% for line in wells.elements %}
{{ line }}
{% endfor %}
{% endif %}
{%- endmacro %}

{% macro record(window_periods, freq, load, junctions=()) -%}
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
{% for junction in junctions %}
let wave = {{ junction.bias }}
let {{ junction.name }}_vw = wave[i0,n-1]
let wave = {{ junction.current }}
let {{ junction.name }}_iw = wave[i0,n-1]
{% endfor %}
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
{% if junctions %}

* bias and conduction current of each junction over the same periods
{% for junction in junctions %}
let {{ junction.name }}_v = {$tranplot}.{{ junction.name }}_vw
let {{ junction.name }}_i = {$tranplot}.{{ junction.name }}_iw
{% endfor %}
wrdata steady.wells{% for junction in junctions %} {{ junction.name }}_v {{ junction.name }}_i{% endfor %}

{% endif %}
{%- endmacro %}
