* Orsac auxiliary deck: {{ cell }} at {{ corner }}
* ---------------------------------------------------------------------------------------------
* aux.sp.j2    DC states, window pilot and pin capacitance
* ---------------------------------------------------------------------------------------------
* Written by orsac/char.py from decks/aux.sp.j2.
{# kit model section -#}
{% for line in models -%}
{{ line }}
{% endfor -%}
{# netlist, temperature, options -#}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* DC copy, inputs from DC sources, no load
Vdd_dc vdd_dc 0 {{ vdd }}
{% for pin in inputs -%}
V_dc_{{ pin }} dc_{{ pin }} 0 dc 0
{% endfor -%}
X_dc {{ dc_ports }} {{ subckt }}

{% for cp in pilot -%}
* Pilot copy {{ cp.k }}, input slew {{ cp.slew }} ns, load {{ cp.load }} pF
Vdd_p{{ cp.k }} vdd_p{{ cp.k }} 0 {{ vdd }}
{% for src in cp.sources -%}
V_p{{ cp.k }}_{{ src.pin }} p{{ cp.k }}_{{ src.pin }} 0 pwl(
{%- for line in src.pwl_lines %}
+ {{ line }}
{%- endfor %} )
{% endfor -%}
X_p{{ cp.k }} {{ cp.ports }} {{ subckt }}
{% for out in outputs -%}
Cl_p{{ cp.k }}_{{ out }} p{{ cp.k }}_o_{{ out }} 0 {{ cp.load }}p
{% endfor %}
{% endfor -%}

{# analyses and raw writes -#}
.control
set num_threads=1
set filetype=binary
{# pilot transient -#}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write tran.raw {{ tran_vectors }}
{# DC operating points -#}
{% for st in states -%}
* state {{ st.name }}
{% for pin, v in st.levels -%}
alter V_dc_{{ pin }} dc = {{ v }}
{% endfor -%}
op
{% if not loop.first %}set appendwrite
{% endif -%}
write op.raw {{ op_vectors }}
{% endfor -%}
quit
.endc
.end
