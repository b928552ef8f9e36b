from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent


def um(value):
    return f"{value:g}u"


def environment(folder):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    env.globals["um"] = um
    return env


def render_cell(sizes, template, folder=None):
    folder = Path(folder) if folder else ROOT / "cells"
    values = {name: device for name, device in sizes.devices.items()}
    values["sizes"] = sizes
    values["read_offset_v"] = sizes.read_offset_v
    return environment(folder).get_template(template).render(**values)
