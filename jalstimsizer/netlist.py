# ------------------------------------------------------------------------------
# netlist.py    Renders a block's sizes into its SPICE netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import jinja2

from .kit import SizesError, read_sizes

TEMPLATES = Path(__file__).parent / "templates"


def template(name):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(name)


def render(sizes, block):
    from .designs import load
    return template(f"{block}.spice.j2").render(**load(block).context(sizes))


def write_netlist(block_dir, out=None):
    block_dir = Path(block_dir)
    sizes = read_sizes(block_dir / "sizes.toml")
    text = render(sizes, block_dir.name)
    out = Path(out) if out else block_dir / f"{block_dir.name}.spice"
    out.write_text(text)
    return out
