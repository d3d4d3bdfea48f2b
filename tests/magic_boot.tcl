# Run one test file in Magic

if {[catch {source $env(GROVE_TEST)} message]} {
    puts "magic_boot: $env(GROVE_TEST) stopped: $message"
}
quit -noprompt
