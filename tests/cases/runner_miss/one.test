package require tcltest 2.5
namespace import ::tcltest::*
test one-1 {passes} -body {expr {1 + 1}} -result 2
test one-2 {passes} -body {string length abc} -result 3
cleanupTests
