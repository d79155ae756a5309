// {{ title }}

`timescale 1ps/1fs

module playback;
{% for instance in instances %}

    // {{ instance.label }}
{% for pin in instance.inputs %}
    reg {{ instance.name }}_{{ pin }};
{% endfor %}
{% for pin in instance.outputs %}
    wire {{ instance.name }}_{{ pin }};
{% endfor %}
    {{ instance.cell }} {{ instance.name }} ({% for port in instance.ports %}.{{ port }}({{ instance.name }}_{{ port }}){{ ", " if not loop.last }}{% endfor %});
    initial begin
{% for wait, moves in instance.events %}
        #{{ wait }}{% for pin, level in moves %} {{ instance.name }}_{{ pin }} = 1'b{{ level }};{% endfor %}

{% endfor %}
    end
{% for pin in instance.outputs %}
    always @({{ instance.name }}_{{ pin }})
        $display("LAGWEAR_EVENT {{ instance.name }} {{ pin }} %0.4f %b", $realtime, {{ instance.name }}_{{ pin }});
{% endfor %}
{% endfor %}

    initial begin
        #{{ stop }} $display("LAGWEAR_DONE");
        $finish;
    end

endmodule
