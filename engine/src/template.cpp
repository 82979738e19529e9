#include "template.hpp"

#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>

namespace agmat {

namespace {

Coord um(const nlohmann::json& j, const char* key, Coord grid) {
    double value = j.at(key).get<double>();
    Coord n = static_cast<Coord>(std::llround(value * 1000));
    if (std::fabs(value * 1000 - n) > 1e-6 || n % grid != 0 || n <= 0)
        throw std::runtime_error(std::string("template value ") + key + " is not a positive length on the drawing grid");
    return n;
}

void need(bool ok, const std::string& what) {
    if (!ok) throw std::runtime_error("the template breaks the rule table: " + what);
}

}  // namespace

Template Template::load(const std::string& path, const RuleTable& r, Coord gate_length) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("can't read the template " + path);
    std::stringstream text;
    text << in.rdbuf();
    nlohmann::json j;
    try {
        j = nlohmann::json::parse(text.str());
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(path + ": " + e.what());
    }

    Template t;
    Coord g = r.grid();
    try {
        t.site = j.at("site").get<std::string>();
        t.site_width = um(j, "site_width", g);
        t.track_pitch = um(j, "track_pitch", g);
        t.rail_width = um(j, "rail_width", g);
        t.slot_pitch = um(j, "slot_pitch", g);
        t.slot_snap = um(j, "slot_snap", g);
        t.metal2_offset = um(j, "metal2_offset", g);
        t.ring_contact_pitch = um(j, "ring_contact_pitch", g);
        t.tracks = j.at("tracks").get<int>();
        t.nmos_gate_track = j.at("nmos_gate_track").get<int>();
        t.ring_track = j.at("ring_track").get<int>();
        t.pmos_gate_track = j.at("pmos_gate_track").get<int>();
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
    if (gate_length <= 0 || gate_length % g) throw std::runtime_error("the gate length is not on the drawing grid");
    t.gate_length = gate_length;
    t.grid = g;
    need(gate_length >= r.nm("Gat.a"), "the gate length is under Gat.a");
    need(t.ring_contact_pitch <= r.nm("LU.d1"), "ring contact places farther apart than LU.d1");
    need(t.nmos_gate_track < t.ring_track && t.ring_track < t.pmos_gate_track && t.pmos_gate_track < t.tracks,
         "the gate and ring tracks must lie in order inside the row");

    t.height = t.tracks * t.track_pitch;
    t.contact_half = r.nm("Cnt.a") / 2;
    t.contact_pitch = r.nm("Cnt.a") + r.nm("Cnt.b");
    t.m1_half = r.nm("M1.a") / 2;
    t.m1_cap = r.nm("M1.c1");
    t.m1_strip_length = snap_up((r.nm2("M1.d") + r.nm("M1.a") - 1) / r.nm("M1.a"), g);
    t.gate_overhang = r.nm("Gat.c");
    t.m2_half = r.nm("M2.a") / 2;
    t.via_half = r.nm("V1.a") / 2;
    t.via_m1_long = t.via_half + r.nm("V1.c1");
    t.via_m1_short = t.via_half + r.nm("V1.c");
    t.via_m2_long = t.via_half + r.nm("M2.c1");
    t.via_m2_short = t.via_half + r.nm("M2.c");
    t.pad_half = t.contact_half + r.nm("Cnt.d");
    t.diff_half = t.contact_half + r.nm("Cnt.c");
    need(t.m1_half >= t.contact_half + r.nm("M1.c"), "Metal1 wires are narrower than a contact with M1.c");
    need(2 * t.via_m1_short >= r.nm("M1.a") && 2 * t.via_m2_short >= r.nm("M2.a"), "via pads under the wire widths");

    // Pitches: Metal1 on every slot and track, two gates in neighbouring slots, a contact between two gates.
    need(t.slot_pitch >= r.nm("M1.a") + r.nm("M1.b"), "slot pitch under M1.a + M1.b");
    need(t.slot_pitch >= gate_length + r.nm("Gat.b"), "slot pitch under the gate length + Gat.b");
    need(2 * t.slot_pitch >= gate_length + 2 * r.nm("Cnt.f") + r.nm("Cnt.a"), "two slots under a contacted gate pitch (Cnt.f)");
    need(t.slot_pitch - gate_length >= r.nm("Act.c"), "Act.c across the diffusion between two gates in neighbouring slots");
    need(t.track_pitch >= r.nm("M1.a") + r.nm("M1.b"), "track pitch under M1.a + M1.b");
    need(t.site_width >= r.nm("M2.a") + r.nm("M2.b"), "site width under M2.a + M2.b");
    need(t.rail_width >= r.nm("M1.a") && t.rail_width <= r.nm("M1.e.width"),
         "rails must be at least M1.a wide and no wider than the M1.e threshold");

    // Tap strips under the rails: one contact high, with pSD around the substrate tie.
    t.tap_half = t.contact_half + r.nm("Cnt.c");
    t.ptap_psd_half = t.tap_half + r.nm("pSD.c1");
    need(t.ptap_psd_half - t.contact_half >= r.nm("Cnt.g2"), "Cnt.g2 over the VSS tap contacts");

    // NMOS band: pSD.j below it, the gate contact row above it (Cnt.e, Gat.d).
    t.nact_bottom = t.ptap_psd_half + r.nm("pSD.j");
    Coord ncont_low = t.track_y(t.nmos_gate_track) - t.contact_half;
    t.nact_top = ncont_low - r.nm("Cnt.e");
    need(ncont_low - r.nm("Cnt.d") - t.nact_top >= r.nm("Gat.d"), "Gat.d between the NMOS gate pads and the NMOS Activ");

    // The ring's top strip on its own track, clear of the gate contacts on both sides.
    t.ring_bottom = t.track_y(t.ring_track) - t.tap_half;
    t.ring_top = t.track_y(t.ring_track) + t.tap_half;
    Coord ncont_high = t.track_y(t.nmos_gate_track) + t.contact_half;
    need(t.ring_bottom - ncont_high >= r.nm("Cnt.e"), "Cnt.e between the NMOS gate contacts and the ring");
    need(t.ring_bottom - (ncont_high + r.nm("Cnt.d")) >= r.nm("Gat.d"), "Gat.d between the NMOS gate pads and the ring");
    t.ring_psd_bottom = t.ring_bottom - r.nm("pSD.c1");
    need(t.ring_psd_bottom - t.nact_top >= r.nm("pSD.j"), "pSD.j between the ring's pSD and the NMOS gates");

    // NWell and the PMOS band.
    t.nwell_bottom = t.ring_top + r.nm("NW.f");
    Coord pcont_low = t.track_y(t.pmos_gate_track) - t.contact_half;
    Coord pcont_high = t.track_y(t.pmos_gate_track) + t.contact_half;
    need(pcont_low - t.ring_top >= r.nm("Cnt.e"), "Cnt.e between the PMOS gate contacts and the ring");
    need(pcont_low - r.nm("Cnt.d") - t.ring_top >= r.nm("Gat.d"), "Gat.d between the PMOS gate pads and the ring");
    t.pact_bottom = std::max({t.nwell_bottom + r.nm("NW.c"), pcont_high + r.nm("Cnt.e"), pcont_high + r.nm("Cnt.d") + r.nm("Gat.d")});
    Coord ntap_low = t.height - t.tap_half;
    t.psd_top = ntap_low - r.nm("pSD.d1");
    t.pact_top = t.psd_top - std::max(r.nm("pSD.i"), r.nm("pSD.c"));
    need(t.psd_top - (t.height - t.contact_half) <= -r.nm("Cnt.g1"), "Cnt.g1 between the PMOS pSD and the VDD tap contacts");
    t.nwell_top = t.height + t.tap_half + r.nm("NW.e");
    t.ntap_inset = r.nm("NW.e");
    need(t.nact_top - t.nact_bottom >= 2 * t.diff_half, "the NMOS band holds no contact");
    need(t.pact_top - t.pact_bottom >= 2 * t.diff_half, "the PMOS band holds no contact");

    // Side edges: the ring's Activ sides and pSD legs are shared with the neighbour.
    t.side_half = snap_up((r.nm("Act.a") + 1) / 2, g);
    t.leg_half = snap_up((r.nm("pSD.a") + 1) / 2, g);

    // First slot: half a pSD leg, pSD.d to the NMOS diffusion and half a contacted diffusion
    auto margin_rule = [&](const char* name) {
        t.margin_rules.push_back(name);
        return r.nm(name);
    };
    Coord margin = snap_up((margin_rule("pSD.a") + 1) / 2, g) + margin_rule("pSD.d") + margin_rule("Cnt.a") / 2 + margin_rule("Cnt.c");
    t.first_slot = snap_up(margin, t.slot_snap);
    need(t.slot_pitch + t.diff_half - gate_length / 2 >= r.nm("Act.c"), "Act.c between a gate and the contact beside it");

    // Gate contact pads in neighbouring slots are pushed apart until Gat.b holds between them.
    Coord pad_gap = t.slot_pitch - 2 * t.pad_half;
    t.pad_shift = pad_gap >= r.nm("Gat.b") ? 0 : snap_up((r.nm("Gat.b") - pad_gap + 1) / 2, g);

    // A lone Metal2 piece is drawn tall enough for M2.d.
    Coord m2_len = (r.nm2("M2.d") + r.nm("M2.a") - 1) / r.nm("M2.a");
    t.m2_node_half = snap_up(std::max(t.via_m2_long, (m2_len + 1) / 2), g);

    // Empty slots between two diffusion islands, from Act.b.
    t.break_slots = 0;
    while ((t.break_slots + 1) * t.slot_pitch - 2 * t.diff_half < r.nm("Act.b")) ++t.break_slots;
    return t;
}

int Template::slots_for(int sites) const {
    Coord room = width(sites) - 2 * first_slot;
    if (room < 0) return 0;
    return static_cast<int>(room / slot_pitch) + 1;
}

int Template::slots_in_box(int sites) const {
    int slots = 0;
    while (slot_x(slots) + diff_half <= width(sites)) ++slots;
    return std::max(slots, slots_for(sites));
}

int Template::sites_for(int slots) const {
    if (slots <= 0) return 1;
    Coord need = 2 * first_slot + (slots - 1) * slot_pitch;
    return static_cast<int>((need + site_width - 1) / site_width);
}

int Template::contacts_for(Coord w) const {
    Coord room = w - 2 * (diff_half - contact_half) - 2 * contact_half;
    if (room < 0) return 0;
    return static_cast<int>(room / contact_pitch) + 1;
}

}  // namespace agmat
