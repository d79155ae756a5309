/* {{ banner }} */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
{% for name, value in attributes %}    {{ name }} : {{ value }};
{% endfor %}    capacitive_load_unit ({{ capacitive_load_unit[0] }}, "{{ capacitive_load_unit[1] }}");
    nom_process : 1.0;
    nom_temperature : {{ "%.1f" | format(temperature) }};
    nom_voltage : {{ "%.2f" | format(vdd) }};
    default_operating_conditions : "{{ corner }}";
    operating_conditions ("{{ corner }}") {
        process : 1.0;
        temperature : {{ "%.1f" | format(temperature) }};
        voltage : {{ "%.2f" | format(vdd) }};
        tree_type : "balanced_tree";
    }
{% for name, volts in voltage_map %}    voltage_map ("{{ name }}", {{ "%.2f" | format(volts) }});
{% endfor %}    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1 ("{{ waveform.slews }}");
        index_2 ("{{ waveform.voltages }}");
        values ({{ waveform.times }});
    }
{% for template in templates %}    lu_table_template ("{{ template.name }}") {
{% for variable in template.variables %}        variable_{{ loop.index }} : "{{ variable }}";
{% endfor %}{% for index in template.indices %}        index_{{ loop.index }} ("{{ index }}");
{% endfor %}    }
{% endfor %}
    cell ("{{ cell.name }}") {
        area : {{ "%.4f" | format(area) }};
{% if cell.footprint %}        cell_footprint : "{{ cell.footprint }}";
{% endif %}{% if cell.clock_gating %}        clock_gating_integrated_cell : "{{ cell.clock_gating }}";
{% endif %}        driver_waveform_rise : "{{ waveform.name }}";
        driver_waveform_fall : "{{ waveform.name }}";
{% for group in groups %}        {{ group.kind }} ({{ group.names }}) {
{% for name, value in group.attributes %}            {{ name }} : "{{ value }}";
{% endfor %}        }
{% endfor %}        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
{% for pin in pins %}        pin ("{{ pin.name }}") {
            direction : "{{ pin.direction }}";
{% if pin.direction == "internal" %}            internal_node : "{{ pin.internal_node }}";
{% else %}            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
{% endif %}{% for flag in pin.flags %}            {{ flag }} : "true";
{% endfor %}{% if pin.direction == "input" %}            clock : "{{ 'true' if pin.clock else 'false' }}";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
{% if pin.nextstate_type %}            nextstate_type : "{{ pin.nextstate_type }}";
{% endif %}{% elif pin.direction == "output" %}{% if pin.state_function %}            state_function : "{{ pin.state_function }}";
{% else %}            function : "{{ pin.function }}";
{% endif %}            max_capacitance : {{ pin.max_capacitance }};
{% endif %}{% for timing in pin.timings %}            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_type : "{{ timing.timing_type }}";
{% if timing.timing_sense %}                timing_sense : "{{ timing.timing_sense }}";
{% endif %}{% if timing.when %}                when : "{{ timing.when }}";
{% endif %}{% for table in timing.tables %}                {{ table.name }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 }}");
{% if table.index_2 %}                    index_2 ("{{ table.index_2 }}");
{% endif %}                    values ({{ table.rows }});
                }
{% endfor %}            }
{% endfor %}        }
{% endfor %}    }
}
