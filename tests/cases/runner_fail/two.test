package require tcltest 2.5
namespace import ::tcltest::*
test two-1 {fails on purpose, for the runner's own test} -body {expr {1 + 1}} -result 3
cleanupTests
