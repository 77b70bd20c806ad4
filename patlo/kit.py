import json
import math
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ET

KIT_NAME = "ihp-sg13g2"

# Kit device names that patlo can place, and the SG13_dev PCell that draws each.
PCELLS = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "rhigh": "rhigh",
    "rppd": "rppd",
    "cap_cmim": "cmim",
}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rhigh", "rppd")
CAPACITORS = ("cap_cmim",)
RING_KINDS = ("ptap", "ntap")
# the ring kind that ties each device's body
BODY_RING = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap", "rhigh": "ptap", "rppd": "ptap"}


class KitError(Exception):
    """The kit or one of its files is missing or unreadable; the message is one line."""


def kit_root(name=KIT_NAME):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds %s" % name)
    path = os.path.join(root, name)
    if not os.path.isdir(path):
        raise KitError("kit %s not found under PDK_ROOT (%s)" % (name, root))
    return path


def check_device(dev):
    if dev not in PCELLS:
        raise KitError("unknown device '%s'; this kit offers %s" % (dev, ", ".join(sorted(PCELLS))))
    return dev


class Kit:
    """One loaded kit. Reads files lazily; every accessor raises KitError on a missing value."""

    def __init__(self, name=KIT_NAME):
        self.name = name
        self.root = kit_root(name)
        self.klayout_dir = os.path.join(self.root, "libs.tech", "klayout")
        self._rules = None
        self._density = None
        self._layers = None
        self._lib = None

    # -- files -------------------------------------------------------------
    def _file(self, *parts):
        path = os.path.join(self.root, *parts)
        if not os.path.isfile(path):
            raise KitError("kit file missing: $PDK_ROOT/%s/%s" % (self.name, "/".join(parts)))
        return path

    @property
    def rules(self):
        if self._rules is None:
            path = self._file("libs.tech", "klayout", "tech", "drc", "rule_decks",
                              "sg13g2_tech_default.json")
            try:
                with open(path) as f:
                    self._rules = json.load(f)["drc_rules"]
            except (ValueError, KeyError) as e:
                raise KitError("cannot read rule values from %s: %s" % (path, e))
        return self._rules

    def rule(self, name):
        """A rule value in um (or a count), by its name in the kit's rule file, e.g. 'M1_b'."""
        try:
            v = self.rules[name]
        except KeyError:
            raise KitError("rule %s not in the kit's rule file" % name)
        if not isinstance(v, (int, float)):
            raise KitError("rule %s has no number in the kit's rule file (%r)" % (name, v))
        return float(v)

    @property
    def current_density(self):
        """DCCURRENTDENSITY AVERAGE per LEF layer: mA/um (routing) or mA per cut (via)."""
        if self._density is None:
            path = self._file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
            self._density = parse_lef_density(open(path).read(), path)
        return self._density

    def density(self, layer):
        try:
            return self.current_density[layer]
        except KeyError:
            raise KitError("no DCCURRENTDENSITY for layer %s in the kit's tech LEF" % layer)

    @property
    def layers(self):
        if self._layers is None:
            lyp = self._file("libs.tech", "klayout", "tech", "sg13g2.lyp")
            mp = self._file("libs.tech", "klayout", "tech", "sg13g2.map")
            self._layers = parse_lyp(open(lyp).read(), lyp)
            self._layers.update(parse_map(open(mp).read(), mp))
        return self._layers

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of NAME.purpose, e.g. layer('Metal1', 'pin')."""
        key = "%s.%s" % (name, purpose)
        try:
            return self.layers[key]
        except KeyError:
            raise KitError("layer %s not in the kit's layer map" % key)

    # -- PCells ------------------------------------------------------------
    @property
    def library(self):
        """The SG13_dev PCell library, loaded in standalone Python."""
        if self._lib is None:
            import klayout.db as db
            for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
                p = os.path.join(self.klayout_dir, sub)
                if not os.path.isdir(p):
                    raise KitError("kit folder missing: %s" % p)
                if p not in sys.path:
                    sys.path.insert(0, p)
            lib = db.Library.library_by_name("SG13_dev")
            if lib is None:
                # The kit's loader writes its preprocessed modules under fixed names in the
                # temporary folder and deletes them after import, so two processes loading at
                # once break each other (it exits 1). Each load gets a folder of its own.
                private = tempfile.mkdtemp(prefix="patlo-pcells-")
                saved = tempfile.tempdir
                tempfile.tempdir = private
                try:
                    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
                except Exception as e:  # the kit's code raising anything means no library
                    raise KitError("cannot load the kit's SG13_dev PCells: %s" % e)
                finally:
                    tempfile.tempdir = saved
                    shutil.rmtree(private, ignore_errors=True)
                lib = db.Library.library_by_name("SG13_dev")
            if lib is None:
                raise KitError("the kit's PCell library SG13_dev did not register")
            self._lib = lib
        return self._lib

    def pcell(self, dev):
        return PCELLS[check_device(dev)]

    def ring_size(self, kind):
        """Least (spacing, width) in um of a tap ring of `kind`.
        width: one contact with its diffusion enclosure each side (Cnt_a + 2 Cnt_c), at least Act_a.
        spacing, from the units' drawn outline to the ring's diffusion: thick-oxide space to
        diffusion (TGO_b), diffusion space (Act_b), the wide Metal1 space (M1_e, so that a unit's
        wide contact head may face the ring), and the ring's implant (pSD_c1 beyond its diffusion)
        kept pSD_b from a unit's pSD and EXTB_c from its EXTBlock."""
        if kind not in RING_KINDS:
            raise KitError("unknown ring kind '%s' (ptap or ntap)" % kind)
        width = max(self.rule("Cnt_a") + 2 * self.rule("Cnt_c"), self.rule("Act_a"))
        spacing = max(self.rule("TGO_b"), self.rule("Act_b"), self.rule("M1_b"), self.rule("M1_e"),
                      self.rule("pSD_b") + self.rule("pSD_c1"), self.rule("EXTB_c") + self.rule("pSD_c1"))
        return self.on_grid(spacing), self.on_grid(width)

    def on_grid(self, x):
        """x rounded up to the kit's grid."""
        grid = self.rule("grid")
        return round(math.ceil(round(x / grid, 6)) * grid, 6)


def parse_lef_density(text, where="LEF"):
    out = {}
    layer = None
    for line in text.splitlines():
        line = line.split("#")[0].strip()
        m = re.match(r"LAYER\s+(\S+)", line)
        if m:
            layer = m.group(1)
            continue
        if re.match(r"END\s+" + re.escape(layer or "\0") + r"\b", line):
            layer = None
            continue
        m = re.match(r"DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;", line)
        if m:
            if layer is None:
                raise KitError("DCCURRENTDENSITY outside a LAYER in %s" % where)
            try:
                out[layer] = float(m.group(1))
            except ValueError:
                raise KitError("unreadable DCCURRENTDENSITY for %s in %s" % (layer, where))
    if not out:
        raise KitError("no DCCURRENTDENSITY found in %s" % where)
    return out


def parse_lyp(text, where="lyp"):
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise KitError("cannot read layer table %s: %s" % (where, e))
    out = {}
    for prop in root.iter("properties"):
        name = prop.findtext("name")
        src = prop.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"(\d+)/(\d+)", src)
        if m and "." in name:
            out[name] = (int(m.group(1)), int(m.group(2)))
    if not out:
        raise KitError("no layers found in %s" % where)
    return out


def parse_map(text, where="map"):
    """Pin and text purposes of the metals from the kit's layer map ('Metal1 PIN,LEFPIN 8 2',
    'NAME Metal1/PIN 8 25')."""
    out = {}
    for line in text.splitlines():
        f = line.split("#")[0].split()
        if len(f) != 4:
            continue
        name, purposes, ln, dt = f
        if not (ln.isdigit() and dt.isdigit()):
            continue
        if name == "NAME" and purposes.endswith("/PIN"):
            out["%s.text" % purposes.split("/")[0]] = (int(ln), int(dt))
        elif purposes.split(",")[0] == "PIN":
            out["%s.pin" % name] = (int(ln), int(dt))
    return out
