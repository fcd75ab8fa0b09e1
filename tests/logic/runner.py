# ==============================================================================
# runner.py: builds tb_logic in Icarus and runs the cocotb cases
# ==============================================================================
import os
import pathlib

from cocotb_tools.runner import get_runner

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP = "tb_logic"
MODULE = "logic_cases"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise FileNotFoundError("no SystemVerilog sources in rtl/")
    return files + [HERE / "tb_logic.sv"]


def cell_models():
    """The kit's own Verilog of its standard cells, which the RTL instantiates."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's cell models cannot be read")
    path = pathlib.Path(kit) / CELL_MODELS
    if not path.is_file():
        raise FileNotFoundError(f"no cell models at {path}")
    return path


def run(folder, cases=None, figures=None, module=MODULE, environment=None):
    """Build into folder and run the cases; return the results file."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = pathlib.Path(figures) if figures else folder / "figures.jsonl"
    runner = get_runner("icarus")
    # The cell file is a library: only the cells that the RTL names are read.
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build",
                 build_args=["-l", str(cell_models())],
                 timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    extra = {"PYTHONPATH": path, "LOGIC_FIGURES": str(figures), **(environment or {})}
    return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build",
                       test_dir=folder, testcase=cases, seed=1,
                       results_xml=str(folder / "results.xml"),
                       extra_env=extra,
                       log_file=folder / "sim.log")


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="Run the logic cases in Icarus.")
    parser.add_argument("folder")
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args()
    print(run(args.folder, args.cases or None))
