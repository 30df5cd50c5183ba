# Routed sequencer at one corner

# Load the routed design and one corner's Liberty
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb

# Read the flow's parasitics and the committed constraints
# The SPEF is read again after the SDC, because a load set after the first
# read is not timed until the parasitics are read once more.
read_spef $::env(SEQ_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(SEQ_RESULTS)/6_final.spef

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the reports
set reports $::env(SEQ_REPORTS)
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt
report_checks -path_delay max -group_path_count 3 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 > $reports/hold.rpt
check_setup -verbose > $reports/check_setup.rpt

# List the outputs that drive no net
# The tree builder leaves dummy loads with an open output, which no SPEF can annotate.
set floating [open $reports/floating.rpt w]
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts $floating [get_full_name $pin]
  }
}
close $floating
