# Magic batch script: one GDS per device parameter set
#   ASDEC_DEVICE_LIST  file of lines "NAME DEVICE KEY VALUE ..."
#   ASDEC_DEVICE_DIR   folder for NAME.gds

set list_file $::env(ASDEC_DEVICE_LIST)
set out_dir $::env(ASDEC_DEVICE_DIR)

set handle [open $list_file r]
set lines [split [read $handle] "\n"]
close $handle

set made 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set name [lindex $line 0]
    set device [lindex $line 1]
    set parameters [lrange $line 2 end]

    # gencell_makecell names the cell from a hash of its parameters
    set generated [magic::gencell_makecell sg13g2::$device {*}$parameters]
    if {$generated eq ""} {
        puts stderr "devices.tcl: no cell for $name"
        exit 1
    }
    cellname rename $generated $name
    load $name
    gds write [file join $out_dir $name.gds]
    incr made
}

puts "devices.tcl: wrote $made devices"
quit -noprompt
