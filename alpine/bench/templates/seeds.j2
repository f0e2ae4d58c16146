{% macro cards(seeds, fixed=()) -%}
* OP SEEDS
* With rst low the amplifier has a second DC solution with both outputs at vss, and the corner's predicted
* levels do not always lead the op away from it, for instance at another temperature or supply. So the op
* with rst high, where the start-up pair leaves only the working state, is taken first from the predicted
* levels, and its levels seed the op with rst low. The post step refuses an op that still landed at vss.
.csparam rst_high = {vdd}
{% for seed in seeds -%}
.param {{ seed.name }}={{ seed.value }}
{% endfor -%}
{% for seed in seeds -%}
.nodeset v({{ seed.node }})={ {{- seed.name -}} }
{% endfor -%}
{% if fixed -%}
* the reset cell's nodes, at their reset levels for the op with rst high and released for the op with rst low
{% for node in fixed -%}
.param {{ node.name }}={{ node.value }}
.nodeset v({{ node.node }})={ {{- node.name -}} }
{% endfor -%}
{% endif -%}
{%- endmacro %}

{% macro options(gmin, note=True) -%}
{% if note -%}
* gmin only shunts R_F here. Below {{ gmin }} S the op at -40 C does not converge.
* A step size of 0 turns off the transient fallback, so an op that does not converge fails the run.
{% endif -%}
option gmin={{ gmin }}
optran 1 1 1 0 0 0
{%- endmacro %}

{% macro from_rst_high(seeds, gmin, fixed=()) -%}
* SEED FROM RST HIGH
* reset reloads the deck with the new seeds, which also drops the alter of vrst and restores the default
* options. So the options are set once more, and any alter for the analyses must come after it.
alter vrst dc=$&rst_high
op
{% for seed in seeds -%}
let level = v({{ seed.node }})
alterparam {{ seed.name }} = $&level
{% endfor -%}
{% for node in fixed -%}
alterparam {{ node.name }} = {{ "$&rst_high" if node.released == "{vdd}" else node.released }}
{% endfor -%}
reset
{{ options(gmin, note=False) }}
{%- endmacro %}
