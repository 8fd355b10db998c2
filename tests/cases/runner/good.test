package require tcltest
namespace import ::tcltest::*
test good-one "passes" -body {expr {1 + 1}} -result 2
cleanupTests
