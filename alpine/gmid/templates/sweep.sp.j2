* gm/ID sweep of {{ device.name }}, W = {{ device.finger_width_um }} um, at {{ process }} and {{ temp }} C
.lib "{{ library }}" {{ process }}
.temp {{ temp }}

vg g 0 0
vd d 0 0
vb b 0 0

* one instance a length, so that each length gets its own model bin
{% for length in device.lengths_um -%}
x{{ loop.index0 }} d g 0 b {{ device.model }} l={{ length }} w={{ device.finger_width_um }} nf=1 ad={{ diffusion_area }} as={{ diffusion_area }} pd={{ diffusion_perimeter }} ps={{ diffusion_perimeter }} sa=0 sb=0 sd=0
{% endfor %}
.control
set filetype=binary
set appendwrite
save v(g) v(d) v(b){% for length in device.lengths_um %}{% set index = loop.index0 %}{% for parameter in parameters %} @m.x{{ index }}.m{{ device.model }}[{{ parameter }}]{% endfor %}{% endfor %}

{% for vsb in vsb_grid %}
alter vb dc = {{ "%g" | format(-sign * vsb) }}
dc vg 0 {{ "%g" | format(sign * vgs_grid[-1]) }} {{ "%g" | format(sign * vgs_step) }} vd {{ "%g" | format(sign * vds_grid[0]) }} {{ "%g" | format(sign * vds_grid[-1]) }} {{ "%g" | format(sign * vds_step) }}
write {{ raw }}
destroy all
{% endfor %}
quit
.endc
.end
