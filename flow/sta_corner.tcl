# Slack of the routed decoder at one corner, with that corner's Liberty alone
foreach name {LIBERTY RESULTS_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "sta_corner: $name is not set"
        exit 1
    }
}
set results $::env(RESULTS_DIR)

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
