{% import "settle.j2" as settled -%}
* {{ title }}
{{ models }}
.option scale=1e-6
.include "{{ netlist }}"
.option {{ options }}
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
* Vectors made by let belong to the current plot and go with destroy, so the
* search state lives in the const plot. Each transient's measures are copied
* there, into vectors that exist before the copy, since let makes no new
* vector in another plot.
.control
set noaskquit
{{ settled.vectors(states, nets) }}
{% for reference in references -%}
let ref{{ loop.index }} = 0
{% endfor -%}
{% for point, plan in points -%}
let v_{{ point.name }} = 0
{% endfor -%}
{% for point, plan in points %}
{%- set bracket = point.bracket -%}
{%- set judge = point.judge -%}
{%- set edge = point.edge -%}
{%- set place = point.place -%}
{%- set tran = point.tran -%}
{%- set prediction = point.prediction %}
* point {{ point.name }}: {{ point.arc }} {{ point.table }} side {{ point.side }}
let transients = 0
{%- if plan.settle %}
{%- set number = states.index(plan.settle.id) + 1 %}

{{- settled.settle(plan.settle, number, nets, tran.step, tran.bound, point.name ~ ".settle") }}
let transients = 1
{%- endif %}
{%- if plan.apply %}
{%- set number = states.index(plan.apply) + 1 %}

{{- settled.apply(plan.apply, number, nets) }}
{%- endif %}
{% for pin, pwl in point.pwl.items() if pin != place.related_pin -%}
alter @V{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for pin in outputs -%}
alter CLOAD_{{ pin }} {{ point.loads[pin] }}
{% endfor -%}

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
save {{ point.saved | join(' ') }}
compose edge_wave values {{ edge.wave }}
compose related_wave values {{ place.related_wave }}
{% for probe in point.probes -%}
let {{ probe.vector }} = -1e30
{% endfor %}
* Open the bracket at the prediction
let reach = {{ bracket.reach }}
let origin = {{ "%.6e" | format(prediction.offset * 1e-9) }}
{%- for name, weight in plan.terms %} + ({{ "%.9g" | format(weight) }}) * v_{{ name }}{% endfor %}
if origin < -reach
  let origin = -reach
end
if origin > reach
  let origin = reach
end
let distance = {{ "%.6e" | format(prediction.step * 1e-9) }}
let low = -reach
let high = reach
let low_known = 0
let high_known = 0
let pushes = 0
let halvings = 0
let next = origin
let stage = 1
{%- if point.reference %}
{%- set reference = references.index(point.reference.id) + 1 %}
let reference = ref{{ reference }}
if reference = 0
  let stage = 0
end
{%- endif %}
{%- if point.state %}
if settled{{ states.index(point.state.id) + 1 }} = 0
  echo LAGWEAR_FAIL {{ point.name }}.state
  let stage = 5
end
{%- endif %}

* Stages: 0 reference, 1 predicted skew, 2 a step or push from it, 3 bisection, 4 done, 5 error
while stage < 4
  let judged = stage
  let edge_ramp = {{ edge.ramp }}
  let edge_lead = {{ place.edge_lead }}
  if judged = 0
    let skew = reach
{%- if point.reference %}
    let edge_ramp = {{ point.reference.ramp }}
    let edge_lead = {{ point.reference.lead }}
{%- endif %}
  end
  if judged = 1 or judged = 2
    let skew = next
  end
  if judged = 3
    let skew = (low + high) / 2
  end

  * Start the earlier edge as the set-up sequence ends
  let offset = ({{ edge.sign }}) * skew
  let related_crossing = {{ place.settled }} + {{ place.related_lead }}
  if edge_lead - offset > {{ place.related_lead }}
    let related_crossing = {{ place.settled }} + edge_lead - offset
  end
  let related_wave[{{ place.related_index }}] = related_crossing - {{ place.related_lead }}
  let related_wave[{{ place.related_index + 2 }}] = related_wave[{{ place.related_index }}] + {{ place.related_ramp }}
  let edge_wave[{{ edge.index }}] = related_crossing + offset - edge_lead
  let edge_wave[{{ edge.index + 2 }}] = edge_wave[{{ edge.index }}] + edge_ramp
  alter @V{{ place.related_pin }}[pwl] = related_wave
  alter @V{{ edge.pin }}[pwl] = edge_wave

  * End the window when the later edge has settled
  let stop_time = related_wave[{{ place.related_index + 2 }}] + {{ place.settle }}
  if edge_wave[{{ edge.index + 2 }}] > related_wave[{{ place.related_index + 2 }}]
    let stop_time = edge_wave[{{ edge.index + 2 }}] + {{ place.settle }}
  end
  let end_time = stop_time - {{ place.end_margin }}
  let from_time = related_wave[{{ place.related_index }}]
  let transients = transients + 1
  tran {{ tran.step }} $&stop_time{{ tran.bound }}
{% for probe in point.probes %}
  let {{ probe.vector }} = -1e30
  meas tran {{ probe.vector }} {{ probe.deck_text }}
  let const.{{ probe.vector }} = {{ probe.vector }}
{%- endfor %}
  setplot const
  destroy all

  * Judge the skew
  let passed = 1
{%- if point.rule == "push_out" %}
  * m0 after, m1 delay
  if m0 = -1e30
    echo LAGWEAR_FAIL {{ point.name }}.after
    let stage = 5
  else
    if abs(m0 - {{ judge.rail }}) > {{ judge.margin }}
      let passed = 0
    else
      if m1 = -1e30
        echo LAGWEAR_FAIL {{ point.name }}.delay
        let stage = 5
      else
        if judged = 0
          let reference = m1
        end
        if m1 > {{ judge.factor }} * reference
          let passed = 0
        end
      end
    end
  end
  if judged = 0 and stage = 0 and passed = 0
    echo LAGWEAR_FAIL {{ point.name }}.reference
    let stage = 5
  end
{%- else %}
  * m0 maximum, m1 minimum, m2 after
{%- for probe in point.probes %}
  if {{ probe.vector }} = -1e30 and stage < 5
    echo LAGWEAR_FAIL {{ point.name }}.{{ probe.name }}
    let stage = 5
  end
{%- endfor %}
  if stage < 5
    if abs(m0 - {{ judge.rail }}) > {{ judge.margin }} or abs(m1 - {{ judge.rail }}) > {{ judge.margin }}
      let passed = 0
    end
    if abs(m2 - {{ judge.rail }}) > {{ judge.margin }}
      let passed = 0
    end
  end
{%- endif %}

  * Move the bracket
  if stage < 5
    if judged = 0
{%- if point.reference %}
      let ref{{ references.index(point.reference.id) + 1 }} = reference
{%- endif %}
      let stage = 1
    end
    if judged = 1 or judged = 2
      if passed = 1
        let high = skew
        let high_known = 1
      else
        let low = skew
        let low_known = 1
      end
      if high_known = 1 and low_known = 1
        let stage = 3
      else
        * Step away from the prediction, push by doubling the distance, then try the reach
        if judged = 2
          let pushes = pushes + 1
          let distance = 2 * distance
          if pushes > {{ bracket.pushes }}
            let distance = 2 * reach
          end
        end
        if high_known = 1
          let next = origin - distance
          if next < -reach
            let next = -reach
          end
          if skew = -reach
            echo LAGWEAR_FAIL {{ point.name }}.bracket
            let stage = 5
          end
        else
          let next = origin + distance
          if next > reach
            let next = reach
          end
          if skew = reach
            echo LAGWEAR_FAIL {{ point.name }}.bracket
            let stage = 5
          end
        end
        if stage < 5
          let stage = 2
        end
      end
    end
    if judged = 3
      if passed = 1
        let high = skew
      else
        let low = skew
      end
      let halvings = halvings + 1
    end
    if stage = 3
      if high - low < {{ bracket.resolution }} or halvings >= {{ bracket.halvings }}
        let stage = 4
      end
    end
  end
end

* Report the passing end, rounded up to 0.01 ps so that the printed value and a
* later point's prediction from it agree in every digit
if stage = 4
  let kept = ceil(high * 1e14) / 1e14
  let value = kept * 1e9
  echo LAGWEAR_VALUE {{ point.name }}.value $&value
  echo LAGWEAR_VALUE {{ point.name }}.transients $&transients
{%- if point.rule == "push_out" %}
  let reference = reference * 1e9
  echo LAGWEAR_VALUE {{ point.name }}.reference $&reference
{%- endif %}
  let v_{{ point.name }} = kept
end
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
