"""Row template and the figures derived from it."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .rules import snap_down, snap_up


class TemplateError(Exception):
    pass


@dataclass
class MarginCap:
    margin: float
    rule: str
    detail: str


def largest_margin(rules, broken, limit):
    """Largest margin on the grid, up to the limit, before the first step at which broken(rules at
    that step) is true, and what broken gave there."""
    margin = 0.0
    while margin + rules.grid <= limit + 1e-9:
        trial = rules.with_settings(margin=round(margin + rules.grid, 6))
        found = broken(trial)
        if found:
            return margin, found
        margin = round(margin + rules.grid, 6)
    return margin, None


class Template:
    def __init__(self, data, path):
        self.path = path
        try:
            self.name = data["name"]
            self.height = float(data["height"])
            self.site = float(data["site_width"])
            self.rail_width = float(data["rail_width"])
            self.met1_tracks = int(data["met1_tracks"])
            self.met1_pitch = float(data["met1_track_pitch"])
            self.met1_offset = float(data["met1_track_offset"])
            self.n_zone = tuple(data["zones"]["n_diffusion"])
            self.p_zone = tuple(data["zones"]["p_diffusion"])
            bands = data["bands"]
            self.nwell = tuple(bands["nwell"])
            self.hvi = tuple(bands["hvi"])
            self.hvntm = tuple(bands["hvntm"])
            self.psdm = [tuple(band) for band in bands["psdm"]]
            self.nsdm = [tuple(band) for band in bands["nsdm"]]
            self.tap_sites = int(data["tap"]["sites"])
            self.p_tap = tuple(data["tap"]["p_tap"])
            self.n_tap = tuple(data["tap"]["n_tap"])
            self.well_overhang = float(data["well"]["overhang"])
            router = data["router"]
            self.via_met1 = tuple(float(value) for value in router["via_met1"])
            self.router_met1_space = float(router["met1_space"])
        except (KeyError, TypeError, ValueError) as error:
            raise TemplateError(f"{path}: missing or malformed entry ({error})") from None
        if len(self.via_met1) != 2:
            raise TemplateError(f"{path}: router via_met1 gives the x and y size of the via's met1")
        if abs(self.met1_offset + (self.met1_tracks - 1) * self.met1_pitch
               + self.met1_offset - self.height) > 1e-6:
            raise TemplateError(f"{path}: {self.met1_tracks} met1 tracks do not fill the height")

    # derived from the rule table

    def li_width(self, rules):
        return rules("li.1")

    def li_pitch(self, rules):
        return snap_up(rules.kit("li.1") + rules.kit("li.3") + 2 * rules.margin, rules.grid)

    def li_rail(self, rules):
        """Half height of the li1 rail that runs under each met1 rail."""
        return snap_up(max(rules("li.1"), rules("ct.1")) / 2, rules.grid)

    def channel_centre(self, rules):
        return snap_down((self.n_zone[1] + self.p_zone[0]) / 2, rules.grid)

    def li_track(self, rules, index):
        return round(self.channel_centre(rules) + index * self.li_pitch(rules), 6)

    def li_band(self, rules, index):
        """Low and high y of an li1 strap on a track, on the grid."""
        low = snap_down(self.li_track(rules, index) - self.li_width(rules) / 2, rules.grid)
        return low, round(low + self.li_width(rules), 6)

    def met1_track(self, index):
        return round(self.met1_offset + index * self.met1_pitch, 6)

    def met1_head(self, rules, index):
        """Low and high y of the met1 around the mcons at a met1 strap's end on a track."""
        low = snap_down(self.met1_track(index) - rules("ct.1") / 2, rules.grid)
        return round(low - rules("m1.4"), 6), round(low + rules("ct.1") + rules("m1.4"), 6)

    def met1_line(self, rules, index):
        """Low and high y of a met1 strap's line on a track."""
        low = snap_down(self.met1_track(index) - rules("m1.1") / 2, rules.grid)
        return low, round(low + rules("m1.1"), 6)

    def head_beside_line(self, rules):
        """Room between a met1 head and another net's line on the next track, below or above."""
        head = self.met1_head(rules, 1)
        return round(min(head[0] - self.met1_line(rules, 0)[1], self.met1_line(rules, 2)[0] - head[1]), 6)

    def head_beside_line_limit(self, rules, limit=0.5):
        """Largest margin on the grid at which a met1 head keeps m1.2 from a line on the next track."""
        margin, broken = largest_margin(rules, lambda trial: self.head_beside_line(trial) < trial("m1.2") - 1e-9,
                                        limit)
        return margin

    def met1_inner_tracks(self):
        """Router tracks of met1 clear of the two rails: the first and last lie under them."""
        return list(range(1, self.met1_tracks - 1))

    def li_tracks(self, rules):
        """Indices of the li1 tracks that clear both li1 rails, counted from the channel."""
        low = self.li_rail(rules) + rules("li.3")
        high = self.height - low
        tracks = []
        index = 0
        while self.li_band(rules, index)[0] >= low - 1e-9:
            index -= 1
        index += 1
        while self.li_band(rules, index)[1] <= high + 1e-9:
            tracks.append(index)
            index += 1
        return tracks

    def gate_contact_window(self, rules):
        """Lowest and highest legal y of the bottom of a poly contact in the channel."""
        low = self.n_zone[1] + rules("licon.14")
        high = self.p_zone[0] - rules("licon.9") - rules("licon.1")
        return snap_up(low, rules.grid), snap_down(high, rules.grid)

    def gate_contact_y(self, rules):
        low, high = self.gate_contact_window(rules)
        if high < low:
            raise TemplateError(f"{self.path}: no room for the gate contact row at margin {rules.margin}")
        return snap_down((low + high) / 2, rules.grid)

    def n_edges(self, rules):
        """The insets from a cell side that an N diffusion may take, as (least, near, far).

        Magic grows hvntm by hvntm.3 around each N diffusion whatever the bands say, and any inset may
        face any other across a side, a cell's own mirror image included. Two insets of at most near
        sum to at most twice the growth, so the two hvntm shapes merge. An inset of at least far keeps
        hvntm.2 from the least inset that any cell has. An inset between near and far is refused."""
        least = rules.half("difftap.15a")
        near = snap_down(rules("hvntm.3"), rules.grid)
        far = snap_up(2 * rules("hvntm.3") + rules("hvntm.2") - least, rules.grid)
        return least, near, far

    # supported margin

    def shortfalls(self, rules, tracks_used=()):
        """Rules that the fixed edges break at the table's margin, as (rule, detail), worst first."""
        found = []

        def need(rule, have, what):
            if have < rules(rule) - 1e-9:
                found.append((rules(rule) - have, rule, f"{what} is {have:.3f} um, needs {rules(rule):.3f}"))

        need("difftap.15b", self.n_zone[0] - self.p_tap[1], "N zone to the P tap under VSS")
        need("difftap.15b", self.n_tap[0] - self.p_zone[1], "P zone to the N tap under VDD")
        need("difftap.18", self.nwell[0] - self.n_zone[1], "N zone to nwell")
        need("difftap.20", self.nwell[0] - self.p_tap[1], "P tap to nwell")
        least, near, far = self.n_edges(rules)
        if least > near + 1e-9:
            found.append((least - near, "hvntm.2", f"N diffusion {least:.3f} um from a side (half of difftap.15a) "
                                                   f"lies past the {near:.3f} um within which two cells' hvntm merge"))
        low, high = self.gate_contact_window(rules)
        if high < low:
            found.append((low - high, "licon.14", f"gate contact row needs licon.14, licon.1 and licon.9 in a "
                                                  f"{self.p_zone[0] - self.n_zone[1]:.3f} um channel"))
        # met1 straps on the tracks next to the rails, and the router's via between two straps
        first, last = self.met1_inner_tracks()[0], self.met1_inner_tracks()[-1]
        rail = self.rail_width / 2
        need("m1.2", self.met1_head(rules, first)[0] - rail, f"met1 head on track {first} to the VSS rail")
        need("m1.2", self.height - rail - self.met1_head(rules, last)[1], f"met1 head on track {last} to the VDD rail")
        need("m1.2", self.met1_line(rules, first)[0] - rail, f"met1 strap on track {first} to the VSS rail")
        need("m1.2", self.height - rail - self.met1_line(rules, last)[1], f"met1 strap on track {last} to the VDD rail")
        centre = self.met1_track(first + 1)
        via = round(min(centre - self.via_met1[1] / 2 - self.met1_line(rules, first)[1],
                        self.met1_line(rules, first + 2)[0] - centre - self.via_met1[1] / 2), 6)
        if via < self.router_met1_space - 1e-9:
            found.append((self.router_met1_space - via, "router met1 spacing",
                          f"the router's via met1 on a free track between two met1 straps keeps {via:.4f} um, "
                          f"the technology LEF asks {self.router_met1_space:.3f}"))

        if tracks_used:
            have = self.li_tracks(rules)
            for track in sorted(set(tracks_used)):
                if track not in have:
                    found.append((0.0, "li.3", f"li1 track {track} does not fit; tracks {have[0]} to {have[-1]} do"))
                    break
        found.sort(key=lambda item: -round(item[0], 6))
        return [(rule, detail) for amount, rule, detail in found]

    def margin_cap(self, rules, tracks_used=(), limit=0.5):
        """Largest margin on the grid that the template supports, and the rule that stops the next step."""
        margin, found = largest_margin(rules, lambda trial: self.shortfalls(trial, tracks_used), limit)
        if not found:
            return MarginCap(limit, "", "no rule binds")
        rule, detail = found[0]
        return MarginCap(margin, rule, detail)

    def check_margin(self, rules, tracks_used=()):
        found = self.shortfalls(rules, tracks_used)
        if found:
            cap = self.margin_cap(rules, tracks_used)
            rule, detail = found[0]
            raise TemplateError(
                f"margin {rules.margin} um is past what the template supports "
                f"({cap.margin} um): {rule}, {detail}")


def load_template(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    return Template(data, path)
