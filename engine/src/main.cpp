#include <fstream>
#include <iostream>
#include <sstream>

#include "solve.hpp"

namespace {

const char* usage =
    "usage: agmat solve REQUEST.json [-o RESULT.json]\n"
    "       agmat schematic REQUEST.json\n"
    "       agmat bound REQUEST.json\n"
    "       agmat site-lef REQUEST.json\n"
    "       agmat template REQUEST.json\n";

nlohmann::json read_json(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("can't read " + path);
    std::stringstream text;
    text << in.rdbuf();
    try {
        return nlohmann::json::parse(text.str());
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
}

void write(const std::string& path, const std::string& text) {
    if (path.empty()) {
        std::cout << text;
        return;
    }
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("can't write " + path);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1], request_path = argv[2], output;
    for (int i = 3; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "-o" && i + 1 < argc) output = argv[++i];
        else {
            std::cerr << usage;
            return 2;
        }
    }
    std::string cell = "?", named_by_netlist;
    try {
        agmat::Request request = agmat::Request::from_json(read_json(request_path), request_path);
        cell = request.cell.empty() ? request.netlist : request.cell;
        if (request.cell.empty()) named_by_netlist = request.netlist;
        if (command == "solve") {
            write(output, agmat::solve(request).dump(1) + "\n");
        } else if (command == "schematic") {
            write(output, agmat::schematic_text(agmat::prepare(request).cell));
        } else if (command == "bound") {
            auto in = agmat::prepare(request);
            auto b = agmat::lower_bound(in.cell, in.tmpl);
            std::ostringstream s;
            s << cell << " lower bound: " << b.slots << " slots, " << b.sites << " sites (NMOS " << b.rows[0].trails << " trails, "
              << b.rows[0].slots << " slots; PMOS " << b.rows[1].trails << " trails, " << b.rows[1].slots << " slots)\n";
            write(output, s.str());
        } else if (command == "site-lef") {
            agmat::RuleTable rules = agmat::RuleTable::load(request.rules);
            write(output, agmat::site_lef(agmat::Template::load(request.tmpl, rules, request.sizing.length)));
        } else if (command == "template") {
            agmat::RuleTable rules = agmat::RuleTable::load(request.rules);
            auto t = agmat::Template::load(request.tmpl, rules, request.sizing.length);
            auto um = [](agmat::Coord nm) { return nm / 1000.0; };
            nlohmann::json j = {
                {"site", t.site}, {"site_width", um(t.site_width)}, {"height", um(t.height)}, {"tracks", t.tracks},
                {"track_pitch", um(t.track_pitch)}, {"rail_width", um(t.rail_width)}, {"slot_pitch", um(t.slot_pitch)},
                {"first_slot", um(t.first_slot)}, {"metal2_offset", um(t.metal2_offset)},
                {"ptap_activ", {um(-t.tap_half), um(t.tap_half)}}, {"ptap_psd", {um(-t.ptap_psd_half), um(t.ptap_psd_half)}},
                {"nmos_activ", {um(t.nact_bottom), um(t.nact_top)}}, {"nmos_gate_track", t.nmos_gate_track},
                {"ring_activ", {um(t.ring_bottom), um(t.ring_top)}}, {"ring_track", t.ring_track}, {"psd_bottom", um(t.ring_psd_bottom)},
                {"nwell", {um(t.nwell_bottom), um(t.nwell_top)}}, {"pmos_gate_track", t.pmos_gate_track},
                {"pmos_activ", {um(t.pact_bottom), um(t.pact_top)}}, {"psd_top", um(t.psd_top)},
                {"ntap_activ", {um(t.height - t.tap_half), um(t.height + t.tap_half)}}, {"ntap_inset", um(t.ntap_inset)},
                {"psd_leg_half", um(t.leg_half)}, {"ring_side_half", um(t.side_half)}, {"pad_shift", um(t.pad_shift)},
                {"break_slots", t.break_slots}, {"metal2_node_half", um(t.m2_node_half)}};
            write(output, j.dump(1) + "\n");
        } else {
            std::cerr << usage;
            return 2;
        }
    } catch (const agmat::StepError& e) {
        std::cerr << "agmat: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        // With no cell name, a message that starts with the netlist's path is named enough.
        std::string what = e.what();
        if (!named_by_netlist.empty() && what.rfind(named_by_netlist, 0) == 0) std::cerr << "agmat: " << what << "\n";
        else std::cerr << "agmat: " << cell << ": " << what << "\n";
        return 1;
    }
    return 0;
}
