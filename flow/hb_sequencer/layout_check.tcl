# hb_sequencer final layout check

read_db $::env(FLOW_RESULTS)/6_final.odb

# check spacing, shorts and antennas on the final layout, fill included
drt::check_drc -output_file $::env(DRC_REPORT)
check_antennas
