"""One way every bench writes its figures: PNG, folder created, figure closed, and (for line
plots) a small palette so that committed reports stay small."""
from __future__ import annotations

import io
from pathlib import Path


def save_png(fig, path, dpi: int = 90, colours: int | None = 256, **kw) -> Path:
    """Write `fig` to `path` (parents created) and close it.  colours: re-save with a palette
    of that many colours (line plots lose nothing and shrink ~3x); None keeps full colour
    (contour and Smith charts with smooth fills).  kw goes to savefig (e.g. bbox_inches)."""
    import matplotlib.pyplot as plt
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if colours is None:
        fig.savefig(path, dpi=dpi, **kw)
    else:
        from PIL import Image
        buf = io.BytesIO()
        fig.savefig(buf, format="png", dpi=dpi, **kw)
        buf.seek(0)
        with Image.open(buf) as im:
            im.convert("RGB").quantize(colours, dither=Image.Dither.NONE).save(path, optimize=True)
    plt.close(fig)
    return path
