{#- Settled states shared by the delay and constraint decks -#}

{%- macro declare(nets) -%}
* Initial conditions of a settled state, set by alterparam before each run from it
{% for net in nets -%}
.param {{ net.parameter }}=0
{% endfor -%}
{% for net in nets -%}
.ic {{ net.node }}={ {{- net.parameter -}} }
{% endfor -%}
{%- endmacro -%}

{%- macro vectors(states, nets) -%}
{% for state in states -%}
{% set number = loop.index -%}
let settled{{ number }} = 0
{% for net in nets -%}
let st{{ number }}_{{ loop.index }} = -1e30
{% endfor -%}
{% endfor -%}
{% for net in nets -%}
let op{{ loop.index }} = -1e30
{% endfor -%}
let settled_at = -1e30
{%- endmacro -%}

{%- macro settle(state, number, nets, step, bound, failure) %}
* Settle state {{ state.id }} from the plain operating point of its first vector
{% for pin, wave in state.waves.items() -%}
alter @V{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor -%}
{% for pin, load in state.loads.items() -%}
alter CLOAD_{{ pin }} {{ load }}
{% endfor -%}
{% for net in nets -%}
let op{{ loop.index }} = -1e30
{% endfor -%}
let settled_at = -1e30
save {% for net in nets %}{{ net.node }} {% endfor %}
op
{% for net in nets -%}
let const.op{{ loop.index }} = {{ net.node }}
{% endfor -%}
setplot const
destroy all
{% for net in nets -%}
alterparam {{ net.parameter }} = $&op{{ loop.index }}
{% endfor -%}
reset
{% for pin, wave in state.waves.items() -%}
alter @V{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor -%}
{% for pin, load in state.loads.items() -%}
alter CLOAD_{{ pin }} {{ load }}
{% endfor -%}
let loads_wrong = 0
{% for pin, load in state.loads.items() -%}
let load = @CLOAD_{{ pin }}[capacitance]
if abs(load - {{ load }}) > 1e-21
  let loads_wrong = 1
end
{% endfor -%}
save {% for net in nets %}{{ net.node }} {% endfor %}
tran {{ step }} {{ state.settled }}{{ bound }}
let const.settled_at = time[length(time) - 1]
{% for net in nets -%}
let const.st{{ number }}_{{ loop.index }} = {{ net.node }}[length(time) - 1]
{% endfor -%}
setplot const
destroy all

* Refuse a settled run that ended early or left a value unread
let unread = 0
{% for net in nets -%}
if op{{ loop.index }} = -1e30 or st{{ number }}_{{ loop.index }} = -1e30
  let unread = 1
end
{% endfor -%}
if abs(settled_at - {{ state.settled }}) > 1e-15 or unread = 1 or loads_wrong = 1
  echo LAGWEAR_FAIL {{ failure }}
else
  let settled{{ number }} = 1
end
{%- endmacro -%}

{%- macro apply(state_id, number, nets) %}
* Start from state {{ state_id }}
{% for net in nets -%}
alterparam {{ net.parameter }} = $&st{{ number }}_{{ loop.index }}
{% endfor -%}
reset
{%- endmacro -%}
