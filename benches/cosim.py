# -----------------------------------------------------------------------------
# cosim.py  d_cosim hookup of the controller
# -----------------------------------------------------------------------------

from pathlib import Path

from benches.logic import COSIM_INPUTS, COSIM_OUTPUTS


class CosimError(RuntimeError):
    pass


def netlist(vvp, vdd, prefix="ctrl", t_edge=50e-12, delay=10e-12, driver_ohm=1e3,
            logic_delay=None, inputs=COSIM_INPUTS, outputs=COSIM_OUTPUTS):
    """The d_cosim instance of the controller with its bridges.

    Every input reads the analog node of the same name through an adc_bridge.
    Every output drives the analog node of the same name through driver_ohm,
    the output resistance of a small gate, from a dac_bridge. The port lists
    are highest bit first, which is how d_cosim maps Icarus vectors.

    logic_delay, the delay of the logic's outputs (delay if not given), must
    exceed the run's largest time step. d_cosim advances Icarus at the end of
    each converged step, and an output that Icarus makes more than
    logic_delay before that end sends the step back to just after it. If the
    shorter step is cut again, the retry lands before the time Icarus has
    reached, and Icarus stops with a time reversal.

    ngspice folds the netlist to lower case, file names in sim_args too, so
    the compiled logic is named relative to the deck, which must sit beside
    it and be run from its folder.

    """
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise CosimError(f"missing compiled logic {vvp}")
    if not 1.0 < float(vdd) < 2.5:
        raise CosimError(f"vdd {vdd} is not a 1.8 V class supply")
    logic_delay = delay if logic_delay is None else logic_delay
    if t_edge <= 0 or delay <= 0 or logic_delay <= 0:
        raise CosimError("bridge edges and delays must be positive")

    half = float(vdd) / 2
    digital_in = [f"{prefix}_{name}_d" for name in inputs]
    digital_out = [f"{prefix}_{name}_d" for name in outputs]
    driven = [f"{prefix}_{name}_a" for name in outputs]
    lines = [
        f"* {prefix}: controller through d_cosim",
        f".model {prefix}_adc adc_bridge in_low={half:g} in_high={half:g}"
        f" rise_delay={delay:g} fall_delay={delay:g}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={float(vdd):g}"
        f" out_undef={half:g} t_rise={t_edge:g} t_fall={t_edge:g}",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]'
        f" delay={logic_delay:g}",
        f"a{prefix}_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {prefix}_adc",
        f"a{prefix}_logic [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_logic",
        f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(driven)}]"
        f" {prefix}_dac",
    ]
    for name, node in zip(outputs, driven):
        lines.append(f"r{prefix}_{name} {node} {name} {driver_ohm:g}")
    return "\n".join(lines) + "\n"


def settings(saves, xtrtol):
    """Simulator settings of a transient deck with a d_cosim device. ngspice
    drops trtol to 1 for any 'A' device unless xtrtol is set."""
    return [
        "set num_threads=1",
        "option method=trap gminsteps=0",
        f"set xtrtol={xtrtol}",
        f"save {' '.join(saves)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
    ]


def tran_command(max_step, tstop):
    return f"tran {max_step / 4:.4g} {tstop:.6g} 0 {max_step:.4g}"


def control(saves, record, tstop, max_step, xtrtol):
    """The control block of a transient deck with a d_cosim device."""
    return [".control", *settings(saves, xtrtol), tran_command(max_step, tstop),
            f"wrdata {record} {' '.join(saves)}", "quit", ".endc"]


def session_control(saves, xtrtol):
    """The settings of a deck run as a paused session: the transient and
    the records come from the session's own commands."""
    return [".control", *settings(saves, xtrtol), ".endc"]
