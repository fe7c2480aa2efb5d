read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_def $::env(DEF)
check_antennas
