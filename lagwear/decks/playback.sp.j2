* {{ title }}
{{ models }}
.option scale=1e-6
{% for path in netlists -%}
.include "{{ path }}"
{% endfor -%}
.temp {{ temperature }}

* Supplies
VVPWR VPWR 0 {{ vdd }}
VVGND VGND 0 0
VVPB VPB 0 {{ vdd }}
VVNB VNB 0 0
{% for instance in instances %}
* {{ instance.label }}
{% for pin, pwl in instance.pwl.items() -%}
V{{ instance.name }}_{{ pin }} {{ instance.name }}_{{ pin }} 0 PWL({{ pwl }})
{% endfor -%}
{% for pin, load in instance.loads.items() -%}
C{{ instance.name }}_{{ pin }} {{ instance.name }}_{{ pin }} 0 {{ load }}
{% endfor -%}
X{{ instance.name }} {{ instance.nets | join(' ') }} {{ instance.cell }}
{% endfor %}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save {{ saved | join(' ') }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ waves }} {{ saved | join(' ') }}
echo LAGWEAR_DONE
.endc
.end
