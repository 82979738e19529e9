#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "rules.hpp"

namespace agmat {

enum class Row { N = 0, P = 1 };

// The row template: the given pitches and tracks, with every band edge and margin derived from the rule table.
struct Template {
    std::string site;
    Coord site_width = 0, track_pitch = 0, rail_width = 0, slot_pitch = 0, slot_snap = 0, metal2_offset = 0;
    int tracks = 0, nmos_gate_track = 0, ring_track = 0, pmos_gate_track = 0;
    Coord gate_length = 0;
    Coord grid = 0;              // the drawing grid
    Coord ring_contact_pitch = 0;  // the longest run of the ring's top strip between two contact places
    std::vector<int> metal2_across;  // Metal1 tracks on which Metal2 also runs across the columns, from the request

    // derived
    Coord height = 0;
    Coord first_slot = 0;        // from each side edge
    Coord tap_half = 0;          // half height of the tap strips' Activ
    Coord ptap_psd_half = 0;     // half height of pSD over the VSS tap strip
    Coord nact_bottom = 0, nact_top = 0, pact_bottom = 0, pact_top = 0;
    Coord ring_bottom = 0, ring_top = 0;  // Activ of the ring's top strip
    Coord ring_psd_bottom = 0;
    Coord nwell_bottom = 0, nwell_top = 0;
    Coord psd_top = 0;
    Coord ntap_inset = 0;
    Coord leg_half = 0;          // half width of the pSD legs on the side edges
    Coord side_half = 0;         // half width of the ring's Activ sides
    Coord contact_half = 0;      // half a Cont
    Coord diff_half = 0;         // half width of a contacted diffusion slot's Activ
    Coord contact_pitch = 0;
    Coord pad_half = 0;          // half a gate contact's poly pad
    Coord pad_shift = 0;         // how far a pad moves off its slot when pushed outward
    Coord m1_half = 0;           // half a Metal1 wire
    Coord m1_cap = 0;            // Metal1 beyond a contact at a line end
    Coord m1_strip_length = 0;   // shortest Metal1 wire that meets M1.d alone
    Coord gate_overhang = 0;     // poly beyond Activ
    Coord m2_half = 0;
    Coord via_half = 0;
    Coord via_m1_long = 0, via_m1_short = 0;  // Metal1 around Via1: along the line, across it
    Coord via_m2_long = 0, via_m2_short = 0;
    Coord m2_node_half = 0;      // half height of a lone Metal2 piece that meets the area rule
    int break_slots = 0;         // empty slots between two diffusion islands
    std::vector<std::string> margin_rules;  // the rules that set first_slot

    static Template load(const std::string& path, const RuleTable& rules, Coord gate_length);

    Coord track_y(int track) const { return track * track_pitch; }
    Coord slot_x(int slot) const { return first_slot + slot * slot_pitch; }
    Coord metal2_x(int column) const { return metal2_offset + column * site_width; }
    int slots_for(int sites) const;
    // Slots whose diffusion would still lie inside the cell box, margins ignored.
    int slots_in_box(int sites) const;
    Coord width(int sites) const { return sites * site_width; }
    // Smallest number of sites that holds this many slots.
    int sites_for(int slots) const;
    Coord gate_track_y(Row row) const { return track_y(row == Row::N ? nmos_gate_track : pmos_gate_track); }
    // Activ of a device of width w in its band.
    Coord activ_low(Row row, Coord w) const { return row == Row::N ? nact_top - w : pact_bottom; }
    Coord activ_high(Row row, Coord w) const { return row == Row::N ? nact_top : pact_bottom + w; }
    Coord band(Row row) const { return row == Row::N ? nact_top - nact_bottom : pact_top - pact_bottom; }
    int contacts_for(Coord w) const;
};

}  // namespace agmat
