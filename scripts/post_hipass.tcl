# High-pass corner, midband gain and peaking at the three backgrounds and VM settings

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# report a failure as one line
if {[catch {
    set folder [signoff_dir]
    set peaking [dict create]

    foreach setting {slow mid fast} {
        foreach background {100p 1n 10n} {
            set name hipass_${setting}_$background.txt
            set table [measure::read_table [file join $folder $name]]
            set freqs [measure::column $table frequency]
            set mag_db [measure::column $table mag_db]
            if {[catch {measure::band_coverage $freqs $mag_db} message]} {
                error "post_hipass: $name: $message"
            }
            set result [measure::highpass $freqs $mag_db]
            set fhp($background) [dict get $result fhp_hz]
            emit midband_gain [measure::midband_gain $freqs $mag_db]
            dict set peaking ${setting}_$background [dict get $result peaking_db]
        }

        # the mismatch spread is judged at the middle setting only
        if {$setting eq "mid"} {
            foreach background {100p 1n 10n} {
                emit fhp_${background}_hz $fhp($background)
            }
        } else {
            foreach background {100p 1n 10n} {
                emit fhp_${background}_${setting}_hz $fhp($background)
            }
        }
        emit fhp_ratio [expr {$fhp(10n) / $fhp(100p)}]
    }

    lassign [measure::worst $peaking max] where value
    emit peaking_db $value
    lassign [split $where _] setting background
    puts "peaking_at_pa = [expr {round([string map {p e-12 n e-9} $background] * 1e12)}]"
    puts "peaking_setting = [lsearch -exact {slow mid fast} $setting]"
} message]} {
    puts stderr $message
    exit 1
}
