* Monte Carlo of {{ device.name }} pairs, W = {{ device.finger_width_um }} um, nf = 1, at {{ corner }} and {{ temp }} C
* {{ lengths | length }} lengths x {{ pairs }} pairs; instance x<n> is side n % 2 of pair (n // 2) % {{ pairs }} at length n // {{ 2 * pairs }}
* ngspice (45) takes the seed of its AGAUSS draws from this option; "set rndseed" in .spiceinit does not reach them
.options seed={{ seed }}
.lib "{{ library }}" {{ corner }}
.temp {{ temp }}

* every instance shares the four nodes, so that all see one bias; each draws its own mismatch
vg g 0 {{ "%g" | format(sign * vt_bias.vgs) }}
vd d 0 {{ "%g" | format(sign * vt_bias.vds) }}
vb b 0 {{ "%g" | format(-sign * vt_bias.vsb) }}

{% for length in lengths -%}
{% set area = loop.index0 -%}
{% for index in range(2 * pairs) -%}
x{{ area * 2 * pairs + index }} d g 0 b {{ device.model }} l={{ length }} w={{ device.finger_width_um }} nf=1 ad={{ diffusion_area }} as={{ diffusion_area }} pd={{ diffusion_perimeter }} ps={{ diffusion_perimeter }} sa=0 sb=0 sd=0
{% endfor -%}
{% endfor %}
.control
set filetype=binary
set appendwrite
{% for index in range(lengths | length * 2 * pairs) -%}
save{% for parameter in parameters %} @m.x{{ index }}.m{{ device.model }}[{{ parameter }}]{% endfor %}

{% endfor -%}
* first plot: the bias at which the threshold is read
op
write {{ raw }}
* second plot: the strong-inversion bias at which the currents are read
alter vg dc = {{ "%g" | format(sign * beta_bias.vgs) }}
alter vd dc = {{ "%g" | format(sign * beta_bias.vds) }}
alter vb dc = {{ "%g" | format(-sign * beta_bias.vsb) }}
op
write {{ raw }}
quit
.endc
.end
