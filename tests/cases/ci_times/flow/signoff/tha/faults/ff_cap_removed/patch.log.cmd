patch -p1 --batch --forward -i tests/faults/ff_cap_removed.patch
