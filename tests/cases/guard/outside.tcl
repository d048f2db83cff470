# a second transistor beside the ring
standard
device 1300 0
