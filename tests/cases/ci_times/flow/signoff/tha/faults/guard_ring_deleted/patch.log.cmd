patch -p1 --batch --forward -i tests/faults/guard_ring_deleted.patch
