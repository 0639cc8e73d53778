namespace eval ngspice {}

proc ngspice::fail {message} {
    return -level 2 -code error -errorcode {OMERIS NGSPICE} $message
}

# WORKERS

proc ngspice::simulator {command} {
    set found [auto_execok $command]
    if {$found eq ""} {
        fail "ngspice '$command' is not on PATH"
    }
    return $found
}

proc ngspice::workers {value} {
    if {$value eq ""} {
        set value [exec nproc]
    }
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail "worker count '$value' is not a positive whole number"
    }
    return $value
}

# Fresh folders worker1 to workerN, each with the kit's .spiceinit
proc ngspice::folders {rundir workers spiceinit} {
    file mkdir $rundir
    set folders {}
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $rundir worker$worker]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        lappend folders $folder
    }
    return $folders
}

# SCHEDULE

# Decks run as pipelines, at most one per worker folder. A job is its name,
# its deck text and the files the deck writes, which are removed first so
# that a stale file is never read as a result. The outcome of each job is
# its folder, a status that is empty on success, else the reason it failed,
# and what ngspice printed. The progress command, when given, is called
# with the job's name, its status and the count of jobs finished and in all
# as each job finishes.
proc ngspice::schedule {jobs folders simulator kitname {progress {}}} {
    variable pending $jobs
    variable outcome [dict create]
    variable output [dict create]
    variable active 0
    variable report $progress
    variable total [llength $jobs]
    foreach folder $folders {
        launch $folder $simulator $kitname
    }
    while {$active > 0} {
        vwait [namespace current]::active
    }
    return $outcome
}

proc ngspice::finish {name folder status text} {
    variable outcome
    variable report
    variable total
    dict set outcome $name [list $folder $status $text]
    if {$report ne ""} {
        {*}$report $name $status [dict size $outcome] $total
    }
}

proc ngspice::launch {folder simulator kitname} {
    variable pending
    variable output
    variable active
    while {[llength $pending] > 0} {
        set pending [lassign $pending job]
        lassign $job name deck stale
        if {[catch {
            foreach file $stale {
                file delete [file join $folder $file]
            }
            set channel [open [file join $folder $name.spice] w]
            puts -nonewline $channel $deck
            close $channel
        } message]} {
            finish $name $folder "the deck could not be written: $message" ""
            continue
        }
        set command [list env -C $folder PDK=$kitname OMP_NUM_THREADS=1 {*}$simulator -b $name.spice 2>@1]
        if {[catch {open |$command r} channel]} {
            finish $name $folder "ngspice did not start: $channel" ""
            continue
        }
        fconfigure $channel -blocking 0
        dict set output $name ""
        incr active
        fileevent $channel readable [list [namespace current]::collect $channel $folder $simulator $kitname $name]
        return
    }
}

proc ngspice::collect {channel folder simulator kitname name} {
    variable output
    variable active
    dict append output $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "ngspice exited with status [lindex $code 2]"
        } else {
            set status "ngspice failed: $message"
        }
    }
    set text [dict get $output $name]
    if {[catch {
        set log [open [file join $folder $name.log] w]
        puts -nonewline $log $text
        close $log
    } message] && $status eq ""} {
        set status "the log could not be written: $message"
    }
    finish $name $folder $status $text
    incr active -1
    launch $folder $simulator $kitname
}
