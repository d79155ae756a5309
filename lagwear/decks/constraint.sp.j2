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

* Vectors made by let belong to the current plot and go with destroy, so the
* search state lives in the const plot. Each transient's measures are copied
* there, into vectors that exist before the copy, since let makes no new
* vector in another plot.
.control
set noaskquit
let previous = 0
{% for point in points %}
{%- set bracket = point.bracket -%}
{%- set judge = point.judge -%}
{%- set edge = point.edge -%}
{%- set place = point.place %}
* point {{ point.name }}: {{ point.arc }} {{ point.table }} side {{ point.side }}
{% for pin, pwl in point.pwl.items() if pin != place.related_pin -%}
alter @V{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor -%}
{% for pin in outputs -%}
alter CLOAD_{{ pin }} {{ point.loads[pin] }}
{% endfor -%}
save {{ point.saved | join(' ') }}
compose edge_wave values {{ edge.wave }}
compose related_wave values {{ place.related_wave }}
{% for probe in point.probes -%}
let {{ probe.vector }} = -1e30
{% endfor %}
* Open the bracket
let reach = {{ bracket.reach }}
{% if point.start is none -%}
let origin = 0
let low = -reach
let high = reach
{% else -%}
{% if point.start == "previous" -%}
let origin = previous
{% else -%}
let origin = {{ "%.6e" | format(point.start * 1e-9) }}
{% endif -%}
let low = origin - {{ bracket.half_width }}
let high = origin + {{ bracket.half_width }}
if low < -reach
  let low = -reach
end
if high > reach
  let high = reach
end
{% endif -%}
let reference = 0
let high_known = 0
let pushes = 0
let halvings = 0
let transients = 0

* Stages: 0 reference, 1 low end, 2 high end, 3 bisection, 4 done, 5 error
let stage = {{ 0 if point.rule == "push_out" else 1 }}
while stage < 4
  let judged = stage
  if judged = 0
    let skew = reach
  end
  if judged = 1
    let skew = low
  end
  if judged = 2
    let skew = high
  end
  if judged = 3
    let skew = (low + high) / 2
  end

  * Start the earlier edge as the set-up sequence ends
  let offset = ({{ edge.sign }}) * skew
  let related_crossing = {{ place.settled }} + {{ place.related_lead }}
  if {{ place.edge_lead }} - offset > {{ place.related_lead }}
    let related_crossing = {{ place.settled }} + {{ place.edge_lead }} - offset
  end
  let related_wave[{{ place.related_index }}] = related_crossing - {{ place.related_lead }}
  let related_wave[{{ place.related_index + 2 }}] = related_wave[{{ place.related_index }}] + {{ place.related_ramp }}
  let edge_wave[{{ edge.index }}] = related_crossing + offset - {{ place.edge_lead }}
  let edge_wave[{{ edge.index + 2 }}] = edge_wave[{{ edge.index }}] + {{ edge.ramp }}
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
  tran {{ point.step }} $&stop_time 0 {{ point.max_step }}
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
      let stage = 1
      if high = reach
        let high_known = 1
      end
    end
    if judged = 1
      if passed = 1
        let high = low
        let high_known = 1
        if pushes < {{ bracket.pushes }} and low > -reach
          let low = origin - 2 * (origin - low)
          if low < -reach
            let low = -reach
          end
          let pushes = pushes + 1
        else
          echo LAGWEAR_FAIL {{ point.name }}.bracket
          let stage = 5
        end
      else
        if high_known = 1
          let stage = 3
        else
          let stage = 2
        end
      end
    end
    if judged = 2
      if passed = 1
        let stage = 3
      else
        let low = high
        if pushes < {{ bracket.pushes }} and high < reach
          let high = origin + 2 * (high - origin)
          if high > reach
            let high = reach
          end
          let pushes = pushes + 1
        else
          echo LAGWEAR_FAIL {{ point.name }}.bracket
          let stage = 5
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

* Report the passing end
if stage = 4
  let value = high * 1e9
  echo LAGWEAR_VALUE {{ point.name }}.value $&value
  echo LAGWEAR_VALUE {{ point.name }}.transients $&transients
{%- if point.rule == "push_out" %}
  let reference = reference * 1e9
  echo LAGWEAR_VALUE {{ point.name }}.reference $&reference
{%- endif %}
  let previous = high
end
{% endfor %}
echo LAGWEAR_DONE
.endc
.end
