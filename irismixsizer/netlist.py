from pathlib import Path

import jinja2

from . import sizes as sizes_module

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = ("conversion", "startup")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def context(sizes, sizes_path):
    values = dict(sizes)
    values["sizes_path"] = Path(sizes_path).as_posix()
    values["pair_dummies"] = 2 * 2 * sizes["pair"]["rows"]
    return values


def render(sizes_path, out_dir):
    """Write the cell netlist and every bench deck; return the paths written."""
    sizes = sizes_module.load(sizes_path)
    values = context(sizes, sizes_path)
    env = environment()
    out_dir = Path(out_dir)
    jobs = [("bhmix.spice.j2", out_dir / "cells" / "bhmix.spice")]
    jobs += [(f"{bench}.sp.j2", out_dir / "benches" / f"{bench}.sp") for bench in BENCHES]
    texts = []
    for template, path in jobs:
        try:
            texts.append((path, env.get_template(template).render(values)))
        except jinja2.UndefinedError as error:
            raise sizes_module.SizesError(f"{template}: {error.message}") from error
    for path, text in texts:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return [path for path, _ in texts]
