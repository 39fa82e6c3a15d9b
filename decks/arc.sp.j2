* Orsac arc deck: {{ cell }} at {{ corner }}, input slew {{ slew }} ns, {{ copies|length }} copies
* Written by orsac/decks.py from decks/arc.sp.j2. Every copy's inputs walk the history tour
* ({{ windows }} windows of {{ window_ns }} ns); then each settled start is run from its own DC
* operating point.
.lib "{{ models_lib }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* input drivers: straight ramps, shared by every copy of this slew row
{% for src in sources -%}
V_{{ src.pin }} in_{{ src.pin }} 0 pwl(
{%- for line in src.pwl_lines %}
+ {{ line }}
{%- endfor %} )
{% endfor %}
{% for cp in copies -%}
* copy {{ cp.k }}: load {{ cp.load }} pF on every output
Vdd{{ cp.k }} vdd{{ cp.k }} 0 {{ vdd }}
X{{ cp.k }} {{ cp.ports }} {{ subckt }}
{% for out in outputs -%}
Cl{{ cp.k }}_{{ out }} o{{ cp.k }}_{{ out }} 0 {{ cp.load }}p
{% endfor %}
{% endfor -%}

.control
set num_threads=1
set filetype=binary
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write run.raw {{ vectors }}
set appendwrite
{% for run in settled -%}
* settled start {{ run.name }}
{% for src in run.sources -%}
alter @V_{{ src.pin }}[pwl] = [ {{ src.pwl_flat }} ]
{% endfor -%}
tran {{ tstep }} {{ run.tstop }} 0 {{ tmax }}
write run.raw {{ vectors }}
{% endfor -%}
quit
.endc
.end
