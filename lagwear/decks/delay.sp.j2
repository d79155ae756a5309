{% import "settle.j2" as settled -%}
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
V{{ pin }} {{ pin }} 0 PWL(0 0 1e-9 0)
{% endfor -%}
{% for pin in outputs -%}
CLOAD_{{ pin }} {{ pin }} 0 1e-15
{% endfor -%}
XCELL {{ ports | join(' ') }} {{ cell }}
{% if nets %}
{{ settled.declare(nets) }}
{% endif %}
* A settled state's values live in the const plot, since destroy removes the others
.control
set noaskquit
{{ settled.vectors(states, nets) }}
{% for point, plan in points %}
* point {{ point.name }}
let transients = 1
{%- if plan.settle %}
{%- set number = states.index(plan.settle.id) + 1 %}

{{- settled.settle(plan.settle, number, nets, point.step, " 0 " ~ plan.settle.max_step, point.name ~ ".settle") }}
let transients = 2
{%- endif %}
{%- if plan.apply %}
{%- set number = states.index(plan.apply) + 1 %}

{{- settled.apply(plan.apply, number, nets) }}
{%- endif %}
{%- if point.state %}
if settled{{ states.index(point.state.id) + 1 }} = 0
  echo LAGWEAR_FAIL {{ point.name }}.state
end
{%- endif %}
{% for pin, pwl in point.pwl.items() -%}
alter @V{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for pin in outputs -%}
alter CLOAD_{{ pin }} {{ point.loads[pin] }}
{% endfor -%}
{%- if point.state %}

* Read each load back, since a reset puts every altered value back
let loads_wrong = 0
{% for pin in outputs -%}
let load = @CLOAD_{{ pin }}[capacitance]
if abs(load - {{ point.loads[pin] }}) > 1e-21
  let loads_wrong = 1
end
{% endfor -%}
if loads_wrong = 1
  echo LAGWEAR_FAIL {{ point.name }}.load
end
{% endif -%}
save {{ point.saved | join(' ') }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for measure in point.measures -%}
let {{ measure.vector }} = -1e30
meas tran {{ measure.vector }} {{ measure.text }}
if {{ measure.vector }} = -1e30
  echo LAGWEAR_FAIL {{ point.name }}.{{ measure.name }}
else
  echo LAGWEAR_VALUE {{ point.name }}.{{ measure.name }} $&{{ measure.vector }}
end
{% endfor -%}
echo LAGWEAR_VALUE {{ point.name }}.transients $&transients
destroy all
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
