from dataclasses import dataclass
from pathlib import Path

from .. import benches, loads as loads_module, spice

# the column: 8 core rows and a dummy row above and below; the row: 8 columns
COLUMN_ROWS = 10
ROW_CELLS = 8

# product track per um, from the rc extraction of cim4t2t_column8 of commit 4caba2b (Metal5 track, 0.565 um
# bus pitch, less the lone cell's own product-line wiring), scaled by length; a wider bus pitch couples less
TRACK_C_GROUND_FF_PER_UM = 0.4 / 35.3
TRACK_C_NEIGHBOUR_FF_PER_UM = 2.54 / 35.3
TRACK_R_OHM_PER_UM = 19.0 / 35.3
# kit inverter input and MNR at the strip, until the restorer strip is drawn
RESTORER_INPUT_FF = 2.9
# IN on Metal3 and WL on Metal1, 0.103 and 0.135 ohm/sq at 0.20 and 0.16 um
IN_R_OHM_PER_UM = 0.103 / 0.20
WL_R_OHM_PER_UM = 0.135 / 0.16

PORT_CORNER = "tt_1p20_27"
BL_LOW = 1.0

PORT_DECK = """port loads of {cell} at {corner}, charge from sources ramped in 1 ns
.lib {models} mos_{process}
.include {netlist}
.temp {temp}
.param vdd={vdd}
.param vbl_low={bl_low}
vdd vdd 0 {{vdd}}
vwl_high wl_high 0 {{vdd}}
vin_low in_low 0 0

* bitline near VDD, stored 0 and stored 1
vbl_zero bl_zero 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{vbl_low}})
xbl_zero wl_high bl_zero vdd in_low pl_bl_zero vdd 0 {cell}
vbl_one bl_one 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{vbl_low}})
xbl_one wl_high bl_one vdd in_low pl_bl_one vdd 0 {cell}

* input line with the pass device on, its product line open
vin_on in_on 0 pwl(0 0 1n 0 2n {{vdd}})
xin_on wl_high vdd vdd in_on pl_in_on vdd 0 {cell}

* word line full swing, stored 0 and stored 1
vwl_zero wl_zero 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0)
xwl_zero wl_zero vdd vdd in_low pl_wl_zero vdd 0 {cell}
vwl_one wl_one 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0)
xwl_one wl_one vdd vdd in_low pl_wl_one vdd 0 {cell}

.ic v(xbl_zero.q)=0 v(xbl_zero.qb)={{vdd}} v(xbl_one.q)={{vdd}} v(xbl_one.qb)=0
.ic v(xin_on.q)={{vdd}} v(xin_on.qb)=0
.ic v(xwl_zero.q)=0 v(xwl_zero.qb)={{vdd}} v(xwl_one.q)={{vdd}} v(xwl_one.qb)=0

.control
tran 1p 4n 0 2p
meas tran q_bl_zero integ i(vbl_zero) from=0.5n to=4n
meas tran q_bl_one integ i(vbl_one) from=0.5n to=4n
meas tran q_in_on integ i(vin_on) from=0.5n to=4n
meas tran q_wl_zero integ i(vwl_zero) from=0.5n to=4n
meas tran q_wl_one integ i(vwl_one) from=0.5n to=4n
let c_bl_ff = q_bl_zero / ({vdd} - {bl_low}) * 1e15
print c_bl_ff
let c_bl_ff = q_bl_one / ({vdd} - {bl_low}) * 1e15
print c_bl_ff
let c_in_ff = -q_in_on / {vdd} * 1e15
print c_in_ff
let c_wl_ff = q_wl_zero / {vdd} * 1e15
print c_wl_ff
let c_wl_ff = q_wl_one / {vdd} * 1e15
print c_wl_ff
.endc
.end
"""


@dataclass(frozen=True)
class Ports:
    bl_ff: float
    in_ff: float
    wl_ff: float


def ports(netlist, cell, kit, folder):
    """Capacitance of one extracted cell at its BL, IN and WL pins, the largest over the stored states."""
    corner = benches.Corner.parse(PORT_CORNER)
    deck = PORT_DECK.format(cell=cell, corner=corner.name, models=kit.model_dir / kit.corner_library,
                            process=corner.process, netlist=netlist, temp=corner.temp, vdd=corner.vdd,
                            bl_low=BL_LOW)
    found = spice.run(deck, folder, kit, expect=("c_bl_ff", "c_in_ff", "c_wl_ff"))
    for name, count in (("c_bl_ff", 2), ("c_in_ff", 1), ("c_wl_ff", 2)):
        values = found[name]
        if len(values) != count or min(values) <= 0:
            raise loads_module.LoadsError(f"port loads of {cell}: {name} = {values}, not {count} positive values")
    return Ports(max(found["c_bl_ff"]), found["c_in_ff"][0], max(found["c_wl_ff"]))


def tables(plan, ports_found):
    """The loads tables that the array puts on one cell of this plan with these pin capacitances."""
    length = COLUMN_ROWS * plan.height
    track = {"length_um": round(length, 3), "c_ground_ff": round(TRACK_C_GROUND_FF_PER_UM * length, 3),
             "c_neighbour_ff": round(TRACK_C_NEIGHBOUR_FF_PER_UM * length, 3),
             "r_ohm": round(TRACK_R_OHM_PER_UM * length, 2)}
    track_total = track["c_ground_ff"] + 2 * track["c_neighbour_ff"]
    row = ROW_CELLS * plan.width
    return {
        "product_track": track,
        "victim_track": {key: track[key] for key in ("c_ground_ff", "c_neighbour_ff", "r_ohm")},
        "bitline": {"c_ff": round((COLUMN_ROWS - 1) * ports_found.bl_ff, 2)},
        "in_line": {"c_ff": round((ROW_CELLS - 1) * (ports_found.in_ff + track_total + RESTORER_INPUT_FF), 2),
                    "r_ohm": round(IN_R_OHM_PER_UM * row, 2)},
        "wl_line": {"c_ff": round((ROW_CELLS - 1) * ports_found.wl_ff, 2), "r_ohm": round(WL_R_OHM_PER_UM * row, 2)},
    }


def derived(sizes, plan, ports_found, path="<derived>"):
    values = tables(plan, ports_found)
    text = loads_text(sizes, plan, ports_found, values, "elmsize loads")
    return loads_module.parse(text, path)


def loads_text(sizes, plan, ports_found, values, command):
    pitch = f"{plan.width:g} x {plan.height:g} um"
    notes = {
        "product_track": [
            f"every track is straight and runs the column: {COLUMN_ROWS} rows of {plan.height:g} um (8 core rows and "
            "the dummy rows);",
            "per um as in the rc extraction of cim4t2t_column8 of commit 4caba2b (Metal5 track, 0.565 um bus pitch),",
            "so a wider bus pitch is taken as coupling as much; one neighbour in the bench stands for both tracks on "
            "its side",
        ],
        "victim_track": ["the estimate's one track serves the victim case too"],
        "bitline": [
            f"{COLUMN_ROWS - 1} more cells at {ports_found.bl_ff:.2f} fF each, the BL pin of the extracted cell near "
            f"VDD at {PORT_CORNER};",
            "the bench's own cell, its precharge PMOS and its write driver are in the bench as devices",
        ],
        "in_line": [
            f"{ROW_CELLS - 1} more cells, each {ports_found.in_ff:.2f} fF at its IN pin with W = 1 and behind it its "
            f"product track and {RESTORER_INPUT_FF} fF of restorer input;",
            f"Metal3, {ROW_CELLS} x {plan.width:g} um, 0.2 um wide, 0.103 ohm/sq",
        ],
        "wl_line": [
            f"{ROW_CELLS - 1} more cells at {ports_found.wl_ff:.2f} fF each, the full-swing WL pin charge over VDD at "
            f"{PORT_CORNER};",
            f"Metal1, {ROW_CELLS} x {plan.width:g} um, 0.16 um wide, 0.135 ohm/sq",
        ],
    }
    lines = [
        f"# loads that the 8x8 array puts on one cim{sizes.variant} of pitch {pitch}, for the cell benches;",
        "# estimates from the extracted cell and the drawn pitch until the array is extracted",
        f'variant = "{sizes.variant}"',
        'status = "estimate"',
        f'generated_by = "{command}"',
    ]
    for table, entries in values.items():
        lines += ["", f"[{table}]"] + [f"# {note}" for note in notes[table]]
        lines += [f"{key} = {value:g}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write(sizes, plan, ports_found, path, command="elmsize loads"):
    text = loads_text(sizes, plan, ports_found, tables(plan, ports_found), command)
    loads_module.parse(text, path)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text
