# Stand-in for the kit's deck in the antenna tests: copies the report named
# by ANTENNA_CASE into the run folder and exits with ANTENNA_EXIT
foreach arg $argv {
    if {[regexp {^--run_dir=(.*)$} $arg -> folder]} break
}
if {$env(ANTENNA_CASE) ne ""} {
    file copy -force [file join [file dirname [info script]] $env(ANTENNA_CASE)] \
        [file join $folder cell_cell_antenna.lyrdb]
}
exit $env(ANTENNA_EXIT)
