# ----------------------------------------------------------------------------
# figure_file.py  source line and saving of datasheet plots
# ----------------------------------------------------------------------------

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def source_names(paths) -> str:
    """Run folders or files, relative to the project where they lie in it."""
    return ", ".join(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path) for path in paths)


def save(figure, picture: pathlib.Path, source: str):
    """Name the runs in small print at the foot, then write a 100 dpi PNG."""
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, f"from {source}", fontsize=6, color="#606060")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=100)
    plt.close(figure)
