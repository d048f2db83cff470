import resource


def usage():
    return resource.getrusage(resource.RUSAGE_SELF)


# about 0.4 s in the kernel, then 0.6 s in user space
with open("/dev/zero", "rb", buffering=0) as zero:
    while usage().ru_stime < 0.4:
        zero.read(1 << 22)

total = 0
while usage().ru_utime < 0.6:
    for number in range(100000):
        total += number
