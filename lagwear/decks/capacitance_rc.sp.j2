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

* Other inputs held in the capacitance state
{% for name, volts in held.items() -%}
V{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
* Ideal step into the pin through the series resistor
VSTEP step 0 PWL({{ step_pwl }})
RSERIES step {{ pin }} {{ runs[0].ohms }}
XCELL {{ ports | join(' ') }} {{ cell }}

.control
set noaskquit
{% for run in runs %}
* run {{ run.name }}, {{ run.ohms }} ohm
alter RSERIES {{ run.ohms }}
save v(step) v({{ pin }})
tran {{ step }} {{ stop }} 0 {{ max_step }}
let resistor_current = (v(step) - v({{ pin }})) / {{ run.ohms }}
{% for measure in measures -%}
let {{ measure.vector }} = -1e30
meas tran {{ measure.vector }} {{ measure.text }}
if {{ measure.vector }} = -1e30
  echo LAGWEAR_FAIL {{ run.name }}.{{ measure.name }}
else
  echo LAGWEAR_VALUE {{ run.name }}.{{ measure.name }} $&{{ measure.vector }}
end
{% endfor -%}
destroy all
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
