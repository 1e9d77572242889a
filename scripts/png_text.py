# ==============================================================================
# png_text.py  Text chunks for the generated pictures
# ==============================================================================
"""Add a tEXt chunk to a PNG file, so that the picture names its generator."""

import struct
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"
HEADER_END = 8 + 25


def add_text(path, key, text):
    """Insert a tEXt chunk right after IHDR."""
    data = path.read_bytes()
    if data[:8] != SIGNATURE or data[12:16] != b"IHDR":
        raise ValueError(f"{path} is not a PNG file")

    # tEXt holds Latin-1, so a character outside it fails here rather than in a viewer
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    path.write_bytes(data[:HEADER_END] + chunk + data[HEADER_END:])
