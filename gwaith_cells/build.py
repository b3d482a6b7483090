import argparse
import inspect
import os
import sys
import tomllib

from . import pnp, rings, tech

GENERATORS = {
    "pnp_array": pnp.pnp_array,
    "pnp_unit": pnp.pnp_unit,
    "ptap_ring": rings.ptap_ring,
    "nwell_ring": rings.nwell_ring,
}


class ParameterError(ValueError):
    pass


def read_sets(path):
    try:
        with open(path, "rb") as source:
            data = tomllib.load(source)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not readable as TOML: {error}") from None
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise ParameterError(f"{path}: 'kit' must name the process kit")
    tech.check_kit(kit)
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise ParameterError(f"{path}: no [[cell]] parameter sets")
    unknown = set(data) - {"kit", "cell"}
    if unknown:
        raise ParameterError(f"{path}: unknown keys {sorted(unknown)}")
    names = set()
    for entry in cells:
        check_set(entry, path)
        if entry["name"] in names:
            raise ParameterError(f"{path}: cell {entry['name']} is given twice")
        names.add(entry["name"])
    return kit, cells


def check_set(entry, path="parameter set"):
    name = entry.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise ParameterError(f"{path}: a parameter set has no usable name ({name!r})")
    generator = entry.get("generator")
    if generator not in GENERATORS:
        raise ParameterError(f"{path}: {name}: unknown generator {generator!r}")
    signature = inspect.signature(GENERATORS[generator])
    given = {key for key in entry if key not in ("name", "generator")}
    accepted = {key for key in signature.parameters if key not in ("name", "kit")}
    required = {key for key in accepted if signature.parameters[key].default is inspect.Parameter.empty}
    if given - accepted:
        raise ParameterError(f"{path}: {name}: unknown parameters {sorted(given - accepted)} for {generator}")
    if required - given:
        raise ParameterError(f"{path}: {name}: missing parameters {sorted(required - given)} for {generator}")
    for key in given:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{path}: {name}: {key} = {value!r} is not a number")


def generate(entry, kit):
    parameters = {key: value for key, value in entry.items() if key not in ("name", "generator")}
    return GENERATORS[entry["generator"]](entry["name"], kit=kit, **parameters)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write every cell of a parameter file")
    parser.add_argument("--sets", default=os.path.join(os.path.dirname(__file__), "cellsets.toml"))
    parser.add_argument("--out", default="build/cells")
    parser.add_argument("cells", nargs="*", help="only these cells")
    options = parser.parse_args(argv)
    try:
        kit, entries = read_sets(options.sets)
        chosen = [entry for entry in entries if not options.cells or entry["name"] in options.cells]
        missing = set(options.cells) - {entry["name"] for entry in chosen}
        if missing:
            raise ParameterError(f"{options.sets}: no parameter set for {sorted(missing)}")
        os.makedirs(options.out, exist_ok=True)
        for entry in chosen:
            print(generate(entry, kit).write(options.out))
    except (ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
