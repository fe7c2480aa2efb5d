read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)
read_def $::env(DEF)
check_antennas
