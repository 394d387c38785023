library (cases) {
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_temperature : 85;
  nom_voltage : 1.25;
  cell (sg13g2_inv_x) {
    area : 3.5;
    cell_leakage_power : 1000;
    leakage_power () {
      value : 9999;
      when : "A";
    }
  }
  cell (sg13g2_flop_x) {
    area : 20;
    cell_leakage_power : 3000;
  }
}
