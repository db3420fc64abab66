# High-pass corner, midband gain and peaking at the three backgrounds

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

set folder [signoff_dir]
set peaking [dict create]

foreach background {100p 1n 10n} {
    set table [measure::read_table [file join $folder hipass_$background.txt]]
    set freqs [measure::column $table frequency]
    set mag_db [measure::column $table mag_db]
    set result [measure::highpass $freqs $mag_db]
    set fhp($background) [dict get $result fhp_hz]
    emit fhp_${background}_hz $fhp($background)
    emit midband_gain [measure::midband_gain $freqs $mag_db]
    dict set peaking $background [dict get $result peaking_db]
}

emit fhp_ratio [expr {$fhp(10n) / $fhp(100p)}]
lassign [measure::worst $peaking max] where value
emit peaking_db $value
puts "peaking_at_pa = [expr {round([string map {p e-12 n e-9} $where] * 1e12)}]"
