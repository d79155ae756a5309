* {{ title }}
.lib "{{ models }}" tt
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

.control
set noaskquit
{% for point in points %}
* point {{ point.name }}
{% for pin, pwl in point.pwl.items() -%}
alter @V{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for pin in outputs -%}
alter CLOAD_{{ pin }} {{ point.loads[pin] }}
{% endfor -%}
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
destroy all
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
