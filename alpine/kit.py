import hashlib
import os
import shutil
from pathlib import Path

KITS = {"sky130": "sky130A"}

# SKY130 GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}


class KitError(RuntimeError):
    pass


def tool(name, error=KitError):
    """A tool's path, from the variable of its name in capitals where set, else from PATH."""
    path = shutil.which(os.environ.get(name.upper(), name))
    if not path:
        raise error(f"{name} is not on PATH")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this tool knows {', '.join(sorted(KITS))}")
    path = pdk_root() / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed at {path}")
    return path


def model_lib(kit="sky130"):
    path = kit_dir(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path


def magicrc(kit="sky130"):
    path = kit_dir(kit) / "libs.tech" / "magic" / f"{KITS[kit]}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic rcfile missing: {path}")
    return path


def xschem_symbols(kit="sky130"):
    path = kit_dir(kit) / "libs.tech" / "xschem"
    if not (path / "sky130_fd_pr" / "nfet_01v8.sym").is_file():
        raise KitError(f"xschem symbols missing under {path}")
    return path


# source and drain length of the kit's xschem MOS template
DIFFUSION_EXTENSION_UM = 0.29


def diffusion(width_um):
    """Source or drain area (um2) and perimeter (um) of one finger, as the xschem template draws them."""
    return (round(width_um * DIFFUSION_EXTENSION_UM, 4),
            round(2 * (width_um + DIFFUSION_EXTENSION_UM), 4))


def finger(width_um):
    """Instance parameters of one finger after its L, as the xschem netlist gives them."""
    area, perimeter = diffusion(width_um)
    return f"W={width_um:g} nf=1 ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} sa=0 sb=0 sd=0"


def _included(lines, folder, where, seen):
    """Files that these lines include, each followed by its own includes, in order."""
    files = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            child = (folder / words[1].strip("\"'")).resolve()
            if child in seen:
                continue
            if not child.is_file():
                raise KitError(f"{where} includes {child}, which is missing")
            seen.add(child)
            text = child.read_text(errors="replace").splitlines()
            files += [child] + _included(text, child.parent, child, seen)
    return files


def model_files(section, kit="sky130"):
    """The model library and every file that its section includes."""
    library = model_lib(kit)
    text = library.read_text(errors="replace").splitlines()
    try:
        start = text.index(f".lib {section}")
        end = text.index(f".endl {section}", start)
    except ValueError:
        raise KitError(f"{library} has no section {section!r}") from None
    return [library] + _included(text[start + 1:end], library.parent, f"section {section} of {library}", set())


def model_hash(section, kit="sky130"):
    """sha256 over the model library and every file that one of its sections reads."""
    digest = hashlib.sha256()
    for path in model_files(section, kit):
        digest.update(path.name.encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()
