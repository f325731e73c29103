import struct


def gds_real(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    while value >= 1:
        value /= 16
        exponent += 1
    return bytes([exponent]) + int(value * 2**56).to_bytes(7, "big")


def record(kind, data=b""):
    return struct.pack(">HH", len(data) + 4, kind) + data


def point(x, y):
    return struct.pack(">ii", round(x * 1000), round(y * 1000))


def write_gds(path, boxes, texts=()):
    """boxes: (layer, datatype, x1, y1, x2, y2) and texts: (layer, datatype, x, y, string), in um on a 1 nm grid."""
    body = record(0x0002, struct.pack(">h", 600))
    body += record(0x0102, bytes(24)) + record(0x0206, b"CASE")
    body += record(0x0305, gds_real(1e-3) + gds_real(1e-9))
    body += record(0x0502, bytes(24)) + record(0x0606, b"TOP\0")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        xy = b"".join(point(x, y) for x, y in [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)])
        body += record(0x0800) + record(0x0D02, struct.pack(">h", layer))
        body += record(0x0E02, struct.pack(">h", datatype)) + record(0x1003, xy) + record(0x1100)
    for layer, datatype, x, y, string in texts:
        text = string.encode() + (b"\0" if len(string) % 2 else b"")
        body += record(0x0C00) + record(0x0D02, struct.pack(">h", layer))
        body += record(0x1602, struct.pack(">h", datatype)) + record(0x1003, point(x, y))
        body += record(0x1906, text) + record(0x1100)
    body += record(0x0700) + record(0x0400)
    path.write_bytes(body)
    return path
