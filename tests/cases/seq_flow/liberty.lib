library (slow_case) {
  delay_model : table_lookup;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
}
