/* written by build/venv/bin/python -m edtile.views.liberty --extracted build/extracted --lef views/lef --gds build/gds --runs build/char/static --out build/lib */
/* edtile static cells at typ_3p3V_25C: process tt, 3.3 V, 25 C.
   Leakage is the DC power from every supply pin of the extracted netlist with the outputs open
   and PC held at the power clock's peak of 3.3 V, where the tap's well junction leaks most.
   The bench adds the NWell to substrate junction that extraction leaves out, the kit's dsub_2kv_mod
   over every NWell region of the layout that holds a well tie, on the pin that the tie reaches.
   A region without a tie floats in a lone cell and draws nothing from its pins. In a row it joins
   the PC well, whose junction leaks through the PC pins of the taps and the power-clocked cells.
   The figure is the greater of the operating points at gmin 1e-18 S and 1e-21 S,
   and 0 under 0.001 pW. */
library (edtile_typ_3p3V_25C) {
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
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  operating_conditions (typ_3p3V_25C) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : typ_3p3V_25C ;
  voltage_map (VDD, 3.3) ;
  voltage_map (VSS, 0) ;
  voltage_map (PC, 3.3) ;

  cell (tie) {
    /* NWell junction 5.4832 um2 on VDD, and 12.0218 um2 of NWell without a tie */
    area : 48.384 ;
    cell_leakage_power : 0.002263 ;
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
    /* NWell junction 5.6448 um2 on PC */
    area : 12.9024 ;
    cell_leakage_power : 0.002338 ;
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
    /* 1.4112 um2 of NWell without a tie, so no junction leakage of its own */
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
