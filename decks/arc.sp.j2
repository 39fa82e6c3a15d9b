* Orsac arc deck: {{ cell }} at {{ corner }}, input slew {{ slew }} ns, {{ runs|length }} analyses
* ---------------------------------------------------------------------------------------------
* arc.sp.j2    history tour and settled starts, loads altered
* ---------------------------------------------------------------------------------------------
* Written by orsac/char.py from decks/arc.sp.j2.
{# kit model section -#}
{% for line in models -%}
{{ line }}
{% endfor -%}
{# netlist, temperature, options -#}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* Active input signals
{% for src in sources -%}
V_{{ src.pin }} in_{{ src.pin }} 0 pwl(
{%- for line in src.pwl_lines %}
+ {{ line }}
{%- endfor %} )
{% endfor %}
{% for cp in copies -%}
* Cell copy {{ cp.k }}
Vdd{{ cp.k }} vdd{{ cp.k }} 0 {{ vdd }}
X{{ cp.k }} {{ cp.ports }} {{ subckt }}
{% for out in outputs -%}
Cl{{ cp.k }}_{{ out }} o{{ cp.k }}_{{ out }} 0 {{ cp.load }}
{% endfor %}
{% endfor -%}

{# analyses and raw writes -#}
.control
set num_threads=1
set filetype=binary
set appendwrite
{% for run in runs -%}
* {{ run.name }}
{% for line in run.alters -%}
alter {{ line }}
{% endfor -%}
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
write run.raw {{ vectors }}
destroy all
{% endfor -%}
quit
.endc
.end
