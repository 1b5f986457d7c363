/* written by build/venv/bin/python -m edtile.views.liberty --extracted build/extracted --lef views/lef --runs build/char/static --out build/lib */
/* edtile static cells at slow_3p0V_125C: process ss, 3 V, 125 C.
   Leakage is the DC power from every supply pin of the extracted netlist with the outputs open,
   the greater of the operating points at the default gmin and at 1e-15 S, and 0 under
   0.001 pW. The extracted netlists hold no NWell-to-substrate junction. */
library (edtile_slow_3p0V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  nom_process : 1 ;
  nom_voltage : 3 ;
  nom_temperature : 125 ;
  operating_conditions (slow_3p0V_125C) {
    process : 1 ;
    voltage : 3 ;
    temperature : 125 ;
  }
  default_operating_conditions : slow_3p0V_125C ;
  voltage_map (VDD, 3) ;
  voltage_map (VSS, 0) ;
  voltage_map (PC, 3) ;

  cell (tie) {
    area : 48.384 ;
    cell_leakage_power : 0 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (HI) {
      direction : output ;
      function : "1" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }

  cell (tap) {
    area : 12.9024 ;
    cell_leakage_power : 0 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (PC) {
      voltage_name : PC ;
      pg_type : nwell ;
    }
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }

  cell (fill) {
    area : 3.2256 ;
    cell_leakage_power : 0 ;
    dont_touch : true ;
    dont_use : true ;
    is_filler_cell : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
  }
}
