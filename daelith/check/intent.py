"""A cell's intent file for the layout check: read, and refused whole on any fault.

The format is described in daelith.check.layout's docstring. Every key is known, every value has
its type, every name a table refers to exists; anything else is an IntentError naming the file
and the key, so that a garbled or half-read intent can never pass.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROLES = {
    "mos": ("gate", "sd"),
    "mim": ("top", "bottom"),
    "pnp": ("emitter", "base", "collector"),
    "res": ("ends",),
}
"""Device kinds the check finds in the GDS, and the terminal roles a device set may name."""

CONTROL = {"mos": ("gate",), "mim": ("top", "bottom"), "pnp": ("emitter", "base"),
           "res": ("ends",)}
"""The terminals that turn a device off when they all sit on an off net (a dummy)."""

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
SUPPLIES = ("AVDD", "AVSS", "DVDD", "DVSS")


class IntentError(ValueError):
    """The intent file is missing, not TOML, or says something the check can't read."""


@dataclass(frozen=True)
class DeviceSet:
    """Devices of one kind whose terminals touch the named nets (a name may hold * or ?)."""

    name: str
    kind: str
    nets: dict[str, tuple[str, ...]]     # role -> nets every device of the set touches there


@dataclass(frozen=True)
class Matched:
    """A matched group: its device sets, its guard ring's net, the nets that turn dummies off."""

    name: str
    devices: tuple[str, ...]
    ring: str
    off: tuple[str, ...]


@dataclass(frozen=True)
class Guarded:
    """Devices that need a guard ring but are not a matched group (a guard ring's test cell)."""

    name: str
    devices: tuple[str, ...]
    ring: str


@dataclass(frozen=True)
class Centroid:
    """Device sets that share one centroid: each at the centre of all of them."""

    devices: tuple[str, ...]


@dataclass(frozen=True)
class Shield:
    """A shielded net: its wires on `layer` with `by`'s metal on both sides within spacing."""

    net: str
    by: str
    layer: str
    spacing_um: float


@dataclass
class Intent:
    """One cell's intent."""

    path: Path
    cell: str
    devices: dict[str, DeviceSet] = field(default_factory=dict)
    matched: list[Matched] = field(default_factory=list)
    guarded: list[Guarded] = field(default_factory=list)
    centroid: list[Centroid] = field(default_factory=list)
    shield: list[Shield] = field(default_factory=list)
    supplies: dict[str, str] = field(default_factory=dict)

    def net_names(self) -> list[str]:
        """Every net (or net pattern) the intent names, in the order it names them."""
        out: list[str] = []
        for s in self.devices.values():
            for nets in s.nets.values():
                out += nets
        for m in self.matched:
            out += [m.ring, *m.off]
        out += [g.ring for g in self.guarded]
        for s in self.shield:
            out += [s.net, s.by]
        out += list(self.supplies.values())
        return list(dict.fromkeys(out))


def _fail(path: Path, where: str, what: str) -> IntentError:
    return IntentError(f"{path}: {where}: {what}")


def _keys(path: Path, where: str, table: object, required: set[str], optional: set[str]) -> dict:
    if not isinstance(table, dict):
        raise _fail(path, where, "is not a table")
    unknown = sorted(set(table) - required - optional)
    if unknown:
        raise _fail(path, where, f"unknown key {unknown[0]!r}")
    missing = sorted(required - set(table))
    if missing:
        raise _fail(path, where, f"lacks the key {missing[0]!r}")
    return table


def _name(path: Path, where: str, value: object) -> str:
    if not isinstance(value, str) or not value.strip() or value != value.strip():
        raise _fail(path, where, f"{value!r} is not a net or set name")
    return value


def _names(path: Path, where: str, value: object, least: int = 1) -> tuple[str, ...]:
    if isinstance(value, str):
        value = [value]
    if not isinstance(value, list) or len(value) < least:
        raise _fail(path, where, f"{value!r} is not a list of at least {least} name(s)")
    out = tuple(_name(path, where, v) for v in value)
    if len(set(out)) != len(out):
        raise _fail(path, where, f"{list(out)} names one thing twice")
    return out


def _tables(path: Path, data: dict, key: str) -> list[dict]:
    value = data.get(key, [])
    if not isinstance(value, list) or not all(isinstance(v, dict) for v in value):
        raise _fail(path, key, "must be an array of tables ([[" + key + "]])")
    return value


def read_intent(path: Path) -> Intent:
    """Read and check one intent file; raise IntentError on anything it can't take."""
    if not path.is_file():
        raise IntentError(f"{path}: the intent file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise IntentError(f"{path}: not TOML: {exc}") from exc
    _keys(path, "the file", data, {"cell"},
          {"devices", "matched", "guarded", "centroid", "shield", "supplies"})
    intent = Intent(path, _name(path, "cell", data["cell"]))
    devices = data.get("devices", {})
    if not isinstance(devices, dict):
        raise _fail(path, "[devices]", "is not a table")
    for name, spec in devices.items():
        where = f"[devices] {name}"
        _name(path, where, name)
        if not isinstance(spec, dict):
            raise _fail(path, where, "is not a table")
        kind = spec.get("kind")
        if kind not in ROLES:
            raise _fail(path, where, f"kind = {kind!r} is unknown (known: {', '.join(ROLES)})")
        _keys(path, where, spec, {"kind"}, set(ROLES[kind]))
        nets = {role: _names(path, f"{where} {role}", spec[role])
                for role in ROLES[kind] if role in spec}
        if not nets:
            raise _fail(path, where, f"names no terminal net ({', '.join(ROLES[kind])})")
        intent.devices[name] = DeviceSet(name, kind, nets)

    def sets(where: str, value: object, least: int) -> tuple[str, ...]:
        names = _names(path, f"{where} devices", value, least)
        for n in names:
            if n not in intent.devices:
                raise _fail(path, f"{where} devices", f"no device set {n!r} in [devices]")
        return names

    seen: set[str] = set()
    for k, t in enumerate(_tables(path, data, "matched")):
        where = f"[[matched]] {k + 1}"
        _keys(path, where, t, {"name", "devices", "ring", "off"}, set())
        m = Matched(_name(path, where, t["name"]), sets(where, t["devices"], 1),
                    _name(path, f"{where} ring", t["ring"]), _names(path, f"{where} off", t["off"]))
        kinds = {intent.devices[d].kind for d in m.devices}
        if len(kinds) != 1:
            raise _fail(path, where, f"mixes device kinds {sorted(kinds)}")
        intent.matched.append(m)
        if m.name in seen:
            raise _fail(path, where, f"the name {m.name!r} is used twice")
        seen.add(m.name)
    for k, t in enumerate(_tables(path, data, "guarded")):
        where = f"[[guarded]] {k + 1}"
        _keys(path, where, t, {"name", "devices", "ring"}, set())
        g = Guarded(_name(path, where, t["name"]), sets(where, t["devices"], 1),
                    _name(path, f"{where} ring", t["ring"]))
        if g.name in seen:
            raise _fail(path, where, f"the name {g.name!r} is used twice")
        seen.add(g.name)
        intent.guarded.append(g)
    for k, t in enumerate(_tables(path, data, "centroid")):
        where = f"[[centroid]] {k + 1}"
        _keys(path, where, t, {"devices"}, set())
        c = Centroid(sets(where, t["devices"], 2))
        kinds = {intent.devices[d].kind for d in c.devices}
        if len(kinds) != 1:
            raise _fail(path, where, f"mixes device kinds {sorted(kinds)}")
        intent.centroid.append(c)
    for k, t in enumerate(_tables(path, data, "shield")):
        where = f"[[shield]] {k + 1}"
        _keys(path, where, t, {"net", "by", "layer", "spacing_um"}, set())
        layer = t["layer"]
        if layer not in METALS:
            raise _fail(path, f"{where} layer", f"{layer!r} is not one of {', '.join(METALS)}")
        spacing = t["spacing_um"]
        if isinstance(spacing, bool) or not isinstance(spacing, (int, float)) or spacing <= 0:
            raise _fail(path, f"{where} spacing_um", f"{spacing!r} is not a length above 0 um")
        s = Shield(_name(path, f"{where} net", t["net"]), _name(path, f"{where} by", t["by"]),
                   layer, float(spacing))
        if s.net == s.by:
            raise _fail(path, where, f"net and by are both {s.net!r}")
        intent.shield.append(s)
    supplies = _keys(path, "[supplies]", data.get("supplies", {}), set(), set(SUPPLIES))
    for role, net in supplies.items():
        intent.supplies[role] = _name(path, f"[supplies] {role}", net)
    for a, b in (("AVDD", "DVDD"), ("AVSS", "DVSS")):
        if a in intent.supplies and intent.supplies[a] == intent.supplies.get(b):
            raise _fail(path, "[supplies]", f"{a} and {b} are both {intent.supplies[a]!r}: "
                                            f"they must be separate nets")
    if not (intent.matched or intent.guarded or intent.centroid or intent.shield
            or intent.supplies):
        raise _fail(path, "the file", "names nothing to check ([[matched]], [[guarded]], "
                                      "[[centroid]], [[shield]] or [supplies])")
    return intent
