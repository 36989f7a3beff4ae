/* usable-droop NLDM tables: corner tt, netlist plain, supply 1.8 V;
   units, thresholds, slew derate, process and temperature read from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.
   Supply on KAPWR (the outputs' related_power_pin, the rail the runs swept); held: VGND at 0 V, VPWR at 1.8 V; wells on their rails.
   max_transition (every pin) and max_capacitance (every output) are the largest input slew and
   load characterised: the tables' own ends, not limits of the cell. */
library ("usable_droop_sky130_fd_sc_hd__lpflow_isobufsrckapwr_16__tt__plain") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16") {
        area : 38.7872;
        pg_pin ("KAPWR") {
            pg_type : backup_power;
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00205575172627;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.00808659186372;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!KAPWR+VGND)";
            max_transition : 1.5;
            max_capacitance : 1.71937;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
    }
}
