read_db $::env(WORK_HOME)/results/sky130hd/tcam_march/base/6_final.odb
check_antennas -verbose
