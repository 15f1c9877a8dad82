# Antenna check of the final layout

read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
