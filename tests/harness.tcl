# Minimal test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable failures {}
}

# Run one named check; body returns normally to pass
proc harness::check {name body} {
    variable passed
    variable failed
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        lappend failures "$name: $message"
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

# Fail unless actual is within a relative tolerance of expected
proc harness::near {actual expected tolerance {what value}} {
    set scale [expr {max(abs($expected), 1e-30)}]
    if {abs($actual - $expected) > $tolerance * $scale} {
        error "$what is $actual, expected $expected within [expr {100.0 * $tolerance}]%"
    }
}

# Fail unless actual is within an absolute tolerance of expected
proc harness::close_to {actual expected tolerance {what value}} {
    if {abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

# Fail unless the script raises an error whose text matches a pattern
proc harness::raises {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Print the closing line and return the exit code
proc harness::summary {suite} {
    variable passed
    variable failed
    puts "$suite: $passed passed, $failed failed"
    return [expr {$failed > 0}]
}
