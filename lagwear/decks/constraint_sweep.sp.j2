* {{ title }}
{{ models }}
.option scale=1e-6
.include "{{ netlist }}"
.temp {{ temperature }}

* Supplies
VVPWR VPWR 0 {{ vdd }}
VVGND VGND 0 0
VVPB VPB 0 {{ vdd }}
VVNB VNB 0 0

* Inputs and loads
{% for pin in inputs -%}
V{{ pin }} {{ pin }} 0 PWL({{ pwl[pin] }})
{% endfor -%}
{% for pin in outputs -%}
CLOAD_{{ pin }} {{ pin }} 0 {{ loads[pin] }}
{% endfor -%}
XCELL {{ ports | join(' ') }} {{ cell }}

* Each run is one plain transient with the constrained edge at a fixed skew.
* A measure that may find no crossing prints its -1e30 sentinel as a value,
* and the check judges it; any other failed measure stops the check.
.control
set noaskquit
save {{ saved | join(' ') }}
{% for run in runs %}
* run {{ run.name }}: skew {{ run.skew_ps }} ps
alter @V{{ edge_pin }}[pwl] = [ {{ run.edge_pwl }} ]
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for probe in probes -%}
let {{ probe.vector }} = -1e30
meas tran {{ probe.vector }} {{ probe.text }}
{% if probe.required -%}
if {{ probe.vector }} = -1e30
  echo LAGWEAR_FAIL {{ run.name }}.{{ probe.name }}
else
  echo LAGWEAR_VALUE {{ run.name }}.{{ probe.name }} $&{{ probe.vector }}
end
{% else -%}
echo LAGWEAR_VALUE {{ run.name }}.{{ probe.name }} $&{{ probe.vector }}
{% endif -%}
{% endfor -%}
destroy all
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
