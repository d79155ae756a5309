* {{ title }}
{{ models }}
.option scale=1e-6
{% for path in netlists -%}
.include "{{ path }}"
{% endfor -%}
.include "{{ counter }}"
.temp {{ temperature }}

* Supplies
VVPWR VPWR 0 {{ vdd }}
VVGND VGND 0 0
VVPB VPB 0 {{ vdd }}
VVNB VNB 0 0

* Inputs and loads
{% for port, pwl in inputs.items() -%}
V{{ port }} {{ port }} 0 PWL({{ pwl }})
{% endfor -%}
{% for port in outputs -%}
CLOAD_{{ port }} {{ port }} 0 {{ load }}
{% endfor -%}
XCOUNTER {{ ports | join(' ') }} counter

.control
set noaskquit
save {{ saved | join(' ') }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for measure in measures -%}
let {{ measure.vector }} = -1e30
meas tran {{ measure.vector }} {{ measure.text }}
if {{ measure.vector }} = -1e30
  echo LAGWEAR_FAIL {{ measure.name }}
else
  echo LAGWEAR_VALUE {{ measure.name }} $&{{ measure.vector }}
end
{% endfor -%}
echo LAGWEAR_DONE
.endc
.end
