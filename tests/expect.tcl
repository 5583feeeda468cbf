# counting checks of the unit tests
set passed 0
set failed 0

proc expect {name condition detail} {
    global passed failed
    if {$condition} {
        incr passed
        puts "pass  $name: $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# a check that must raise an error, shown either way
proc expect_error {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr passed
        puts "pass  $name: error as expected ([lindex [split $message \n] 0])"
    } else {
        incr failed
        puts "FAIL  $name: no error, returned '$message'"
    }
}
