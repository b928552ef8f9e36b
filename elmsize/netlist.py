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


def render_cell(sizes, template, folder=None, nwell_bias=None, access_fingers=1):
    """nwell_bias puts the access PMOS's NWell that many volts below VDD, and access_fingers splits the access
    devices as the layout draws them; both for the options study only."""
    folder = Path(folder) if folder else ROOT / "cells"
    values = {name: device for name, device in sizes.devices.items()}
    values["nwell_bias"] = nwell_bias
    values["access_fingers"] = access_fingers
    values["sizes"] = sizes
    values["read_offset_v"] = sizes.read_offset_v
    return environment(folder).get_template(template).render(**values)
