{% for line in header %}
// {{ line }}
{% endfor %}

`timescale 1ps/1ps

module {{ module }} ({{ ports | join(", ") }});
{% for direction, port in directions %}
    {{ direction }} {{ port }};
{% endfor %}

    // Supplies
{% for kind, net in supplies %}
    {{ kind }} {{ net }};
{% endfor %}
{% if state.kind == "ff" %}

    // State
    reg {{ state.true }}, {{ state.inverse }};

    // Clocked update
    always @({{ state.edge }} {{ state.clock }})
{% if state.asynchronous %}
        if ({% if "clear_when" in state %}!({{ state.clear_when }}){% endif %}{% if "clear_when" in state and "preset_when" in state %} && {% endif %}{% if "preset_when" in state %}!({{ state.preset_when }}){% endif %}) begin
{% else %}
        begin
{% endif %}
            {{ state.true }} <= {{ state.data }};
            {{ state.inverse }} <= !{{ state.data }};
        end
{% if state.asynchronous %}

    // Asynchronous clear and preset
    always @({{ state.asynchronous | join(" or ") }})
{% if "both" in state %}
        if ({{ state.clear_when }} && {{ state.preset_when }}) begin
            {{ state.true }} <= {{ state.both[0] }};
            {{ state.inverse }} <= {{ state.both[1] }};
        end
        else if ({{ state.clear_when }}) begin
{% elif "clear_when" in state %}
        if ({{ state.clear_when }}) begin
{% endif %}
{% if "clear_when" in state %}
            {{ state.true }} <= 1'b0;
            {{ state.inverse }} <= 1'b1;
        end
{% endif %}
{% if "preset_when" in state %}
{% if "clear_when" in state %}
        else if ({{ state.preset_when }}) begin
{% else %}
        if ({{ state.preset_when }}) begin
{% endif %}
            {{ state.true }} <= 1'b1;
            {{ state.inverse }} <= 1'b0;
        end
{% endif %}
{% endif %}
{% elif state.kind == "latch" %}

    // State
    reg {{ state.true }}, {{ state.inverse }};

    // Latch, with clear and preset first
    always @({{ (state.asynchronous + state.enable_pins + state.data_pins) | unique | join(" or ") }})
{% if "both" in state %}
        if ({{ state.clear_when }} && {{ state.preset_when }}) begin
            {{ state.true }} <= {{ state.both[0] }};
            {{ state.inverse }} <= {{ state.both[1] }};
        end
        else
{% endif %}
{% if "clear_when" in state %}
        if ({{ state.clear_when }}) begin
            {{ state.true }} <= 1'b0;
            {{ state.inverse }} <= 1'b1;
        end
        else
{% endif %}
{% if "preset_when" in state %}
        if ({{ state.preset_when }}) begin
            {{ state.true }} <= 1'b1;
            {{ state.inverse }} <= 1'b0;
        end
        else
{% endif %}
        if ({{ state.enable }}) begin
            {{ state.true }} <= {{ state.data }};
            {{ state.inverse }} <= !{{ state.data }};
        end
{% elif state.kind == "clock_gate" %}

    // Enable latch, open while the clock is low
    reg {{ state.latch }};
    always @({{ state.clock }} or {{ state.enable }})
        if (!{{ state.clock }})
            {{ state.latch }} <= {{ state.enable }};
{% endif %}

    // Outputs
{% for output in outputs %}
    buf ({{ output.name }}, {{ output.expression }});
{% endfor %}

    specify
{% for path in paths %}
        {{ path }}
{% endfor %}
{% for check in checks %}
        {{ check }}
{% endfor %}
    endspecify

endmodule
