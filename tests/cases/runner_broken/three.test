package require tcltest 2.5
namespace import ::tcltest::*
error "the suite stops before its summary"
