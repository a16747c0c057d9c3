* input-power check, {{ freq }} Hz sine of {{ amplitude }} V into the load below
vrf rf 0 sin(0 {{ amplitude }} {{ freq }})
{% for line in load_lines %}
{{ line }}
{% endfor %}
{{ options }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}

* write the window as integers so nothing is rounded
echo freq {{ freq }} > {{ window_file }}
echo start_period {{ start_period }} >> {{ window_file }}
echo periods {{ periods }} >> {{ window_file }}
echo load_ohm {{ load_ohm }} >> {{ window_file }}

* keep the window and one sample on each side
let t0 = {{ start_period }}/{{ freq }}
let t1 = {{ start_period + periods }}/{{ freq }}
let n = length(time)
let i0 = floor(n - mean(time ge t0)*n - 1 + 0.5)
let i1 = floor(mean(time le t1)*n + 0.5)
let tw = time[i0,i1]
let vw = v(rf)[i0,i1]
let iw = i(vrf)[i0,i1]
let ow = {{ vout }}[i0,i1]

* copy the slices into a plot of their own, whose scale is the sliced time
set source = $curplot
setplot new
let time = {$source}.tw
setscale time
let vrf = {$source}.vw
let irf = {$source}.iw
let vout = {$source}.ow
set wr_singlescale
set wr_vecnames
wrdata {{ record_file }} vrf irf vout
.endc
.end
