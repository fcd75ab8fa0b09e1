# ==============================================================================
# runner.py: builds tb_logic in Icarus and runs the cocotb cases
# ==============================================================================
import ast
import copy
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


def build(folder):
    """Build tb_logic into folder/build; returns the runner that built it.

    test() takes a copy of it for each run, because a cocotb runner keeps
    what it built on itself.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    # The cell file is a library: only the cells that the RTL names are read.
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build",
                 build_args=["-l", str(cell_models())],
                 timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    return runner


def test(folder, built, cases=None, figures=None, module=MODULE, environment=None):
    """Run the cases on a built tb_logic, in folder; returns the results file."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = pathlib.Path(figures) if figures else folder / "figures.jsonl"
    runner = copy.copy(built)
    path = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    extra = {"PYTHONPATH": path, "LOGIC_FIGURES": str(figures), **(environment or {})}
    return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=built.build_dir,
                       test_dir=folder, testcase=cases, seed=1,
                       results_xml=str(folder / "results.xml"),
                       extra_env=extra,
                       log_file=folder / "sim.log")


def run(folder, cases=None, figures=None, module=MODULE, environment=None):
    """Build into folder and run the cases; return the results file."""
    return test(folder, build(folder), cases, figures, module, environment)


def case_names(module=MODULE):
    """Names of the cocotb cases of a module of this folder, in the module's order."""
    path = HERE / f"{module}.py"
    tree = ast.parse(path.read_text(), filename=str(path))
    names = []
    for node in tree.body:
        if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise ValueError(f"no cocotb cases in {path}")
    return names


def groups(cases, count):
    """The cases dealt in turn into at most count groups, none of them empty."""
    if count < 1:
        raise ValueError(f"{count} groups")
    dealt = [list(cases[start::count]) for start in range(count)]
    return [group for group in dealt if group]


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="Run the logic cases in Icarus.")
    parser.add_argument("folder")
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args()
    print(run(args.folder, args.cases or None))
