# ==============================================================================
# png_text.py  Text chunks for the generated pictures
# ==============================================================================
"""Write generated pictures whose tEXt chunk names their generator."""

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


def save_figure(figure, path, footnote, software, dpi=100, largest=80 * 1024):
    """Write a matplotlib figure with a footnote and a Software chunk; return its size."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.4", va="bottom")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=dpi, metadata={"Software": None})
    plt.close(figure)
    add_text(path, "Software", software)
    size = path.stat().st_size
    if size > largest:
        raise ValueError(f"{path} takes {size // 1024} kB, more than {largest // 1024} kB")
    return size
