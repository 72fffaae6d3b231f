read_db $::env(CAL_ODB)
check_antennas
