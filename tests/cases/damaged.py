"""Files that are no GDS, or only part of one."""

import random


def write_garbled(path, size=4096, seed=7):
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def write_truncated(path, source):
    data = source.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
