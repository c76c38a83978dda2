VREF = 1.2
SET_SIZES = (64, 32)
CHUNK_SIZE = 8


def lsb(vref=VREF):
    return 2 * vref / 128


def position(k):
    return 0.5 + 127 * k / 63


def ideal_code(k):
    # Integer form of floor(0.5 + 127 k / 63), exact for every k.
    return (63 + 254 * k) // 126


def set_indices(set_size):
    if set_size == 64:
        return list(range(64))
    if set_size == 32:
        return list(range(0, 64, 2))
    raise ValueError(f"input set must be 64 or 32, not {set_size}")


def chunk_count(set_size):
    return len(set_indices(set_size)) // CHUNK_SIZE


def chunk_indices(set_size, chunk):
    indices = set_indices(set_size)
    count = len(indices) // CHUNK_SIZE
    if not 0 <= chunk < count:
        raise ValueError(f"chunk {chunk} is outside 0..{count - 1} for the {set_size}-input set")
    return indices[CHUNK_SIZE * chunk:CHUNK_SIZE * (chunk + 1)]


def chunk_positions(set_size, chunk):
    return [position(k) for k in chunk_indices(set_size, chunk)]


def chunk_ideal_codes(set_size, chunk):
    return [ideal_code(k) for k in chunk_indices(set_size, chunk)]


def input_voltages(x, vref=VREF):
    vin = (x - 64) * lsb(vref)
    return vref / 2 + vin / 2, vref / 2 - vin / 2


def chunk_voltages(set_size, chunk, vref=VREF):
    return [input_voltages(x, vref) for x in chunk_positions(set_size, chunk)]
