#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace agmat {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& what) {
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + what);
}

bool plain_number(const std::string& text, size_t& used) {
    static const std::regex form(R"([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)");
    std::smatch m;
    std::string::const_iterator from = text.begin();
    if (!std::regex_search(from, text.end(), m, form, std::regex_constants::match_continuous)) return false;
    used = static_cast<size_t>(m.length(0));
    return true;
}

// A width in base units
double base_units(const std::string& text, const std::string& origin, int line) {
    size_t used = 0;
    if (!plain_number(text, used)) fail(origin, line, "'" + text + "' is not a number");
    if (used != text.size()) fail(origin, line, "'" + text + "' is not a plain number (widths are in base units)");
    double value = std::stod(text);
    if (!(value > 0) || !std::isfinite(value)) fail(origin, line, "a width must be positive");
    return value;
}

// A length in metres, with SPICE's scale suffixes (740n, 1.12u, 7.4e-7)
double si_length(const std::string& key, const std::string& text, const std::string& origin, int line) {
    static const std::map<std::string, double> scale = {{"", 1},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
                                                        {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    size_t used = 0;
    auto it = plain_number(text, used) ? scale.find(lower(text.substr(used))) : scale.end();
    if (it == scale.end()) fail(origin, line, key + "='" + text + "' is not a number in SI units (such as 740n or 1.12u)");
    double value = std::stod(text.substr(0, used)) * it->second;
    if (!(value > 0) || !std::isfinite(value)) fail(origin, line, key + " must be positive");
    return value;
}

int count(const std::string& key, const std::string& text, const std::string& origin, int line) {
    if (text.empty() || text.size() > 4 || !std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c); }) ||
        std::stoi(text) < 1)
        fail(origin, line, key + "='" + text + "' is not a whole number from 1 to 9999");
    return std::stoi(text);
}

enum class Format { None, Base, Kit };

std::string what_is(char head) {
    switch (head) {
    case 'r': return "a resistor";
    case 'c': return "a capacitor";
    case 'l': return "an inductor";
    case 'd': return "a diode";
    case 'q': return "a bipolar transistor";
    case 'x': return "a subcircuit instance";
    case 'v':
    case 'i': return "a source";
    default: return "not a MOS device";
    }
}

const char* formats = "nmos and pmos in base units, or the PDK's sg13_lv_nmos and sg13_lv_pmos";

// One MOS device line: its nodes, its model and its parameters
Device device(const std::vector<std::string>& w, const std::string& origin, int line, Format& format) {
    if (w.size() < 6 || w[5].find('=') != std::string::npos)
        fail(origin, line, "a MOS device needs drain, gate, source, bulk and a model before its parameters");
    Device d;
    d.name = w[0];
    d.drain = w[1];
    d.gate = w[2];
    d.source = w[3];
    d.bulk = w[4];
    d.line = line;
    std::string model = lower(w[5]);
    Format given = Format::None;
    if (model == "nmos" || model == "pmos") given = Format::Base;
    else if (model == "sg13_lv_nmos" || model == "sg13_lv_pmos") given = Format::Kit;
    else fail(origin, line, "unknown device '" + w[5] + "': a topology uses " + formats);
    if (format != Format::None && format != given)
        fail(origin, line, "a topology gives all its devices in one format, " + std::string(formats) + ", and this one changes format");
    format = given;
    d.type = model.find("pmos") != std::string::npos ? Row::P : Row::N;

    std::map<std::string, std::string> values;
    for (size_t i = 6; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        if (eq == std::string::npos) fail(origin, line, "'" + w[i] + "' is not a parameter");
        std::string key = lower(w[i].substr(0, eq));
        if (!values.emplace(key, w[i].substr(eq + 1)).second) fail(origin, line, "parameter '" + key + "' is given twice");
    }
    auto take = [&](const std::string& key) {
        auto it = values.find(key);
        if (it == values.end()) return std::string();
        std::string value = it->second;
        values.erase(it);
        return value;
    };
    std::string width = take("w");
    if (width.empty()) fail(origin, line, "device " + d.name + " has no w");
    if (given == Format::Base) {
        d.w = base_units(width, origin, line);
        if (!values.empty())
            fail(origin, line, "unknown parameter '" + values.begin()->first + "': a topology in base units gives only w");
        return d;
    }

    // The PDK's format: w · m in all, in m · ng fingers; relative sizes follow once every device is read.
    std::string length = take("l"), multiplier = take("m"), fingers = take("ng");
    if (!values.empty())
        fail(origin, line, "unknown parameter '" + values.begin()->first + "': a device in the PDK's format gives only w, l, m and ng");
    if (length.empty()) fail(origin, line, "device " + d.name + " has no l");
    int m = multiplier.empty() ? 1 : count("m", multiplier, origin, line);
    int ng = fingers.empty() ? 1 : count("ng", fingers, origin, line);
    d.length = static_cast<Coord>(std::llround(si_length("l", length, origin, line) * 1e9));
    d.w = si_length("w", width, origin, line) * 1e9 * m;  // nm until the units are known
    d.fingers = m * ng;
    return d;
}

// Every gate drawn from a topology has devices in both rows, no loose net and a pull-up and a
// pull-down for each output.
void check_gate(const Topology& t) {
    if (t.devices.empty()) return;
    auto rail = [](const std::string& net) { return net == "VDD" || net == "VSS"; };
    for (Row row : {Row::N, Row::P}) {
        bool any = std::any_of(t.devices.begin(), t.devices.end(), [&](const Device& d) { return d.type == row; });
        if (!any)
            throw std::runtime_error(t.origin + ": .subckt " + t.name + " has no " + (row == Row::N ? "NMOS" : "PMOS") + ": its " +
                                     (row == Row::N ? "NMOS" : "PMOS") + " row is empty, and a gate needs devices in both rows");
    }

    struct Terminal {
        const Device* device;
        std::string role;
    };
    std::map<std::string, std::vector<Terminal>> terminals;
    for (const auto& d : t.devices) {
        terminals[d.drain].push_back({&d, "drain"});
        terminals[d.gate].push_back({&d, "gate"});
        terminals[d.source].push_back({&d, "source"});
    }
    auto is_port = [&](const std::string& net) { return std::find(t.ports.begin(), t.ports.end(), net) != t.ports.end(); };
    for (const auto& port : t.ports)
        if (!rail(port) && !terminals.count(port)) throw std::runtime_error(t.origin + ": port " + port + " of " + t.name + " touches no device");
    for (const auto& [net, on] : terminals) {
        if (is_port(net)) continue;
        if (on.size() == 1)
            fail(t.origin, on[0].device->line, "net " + net + " has one terminal only (the " + on[0].role + " of " + on[0].device->name +
                                                   ") and is not a port");
        bool driven = std::any_of(on.begin(), on.end(), [](const Terminal& x) { return x.role != "gate"; });
        if (!driven) fail(t.origin, on[0].device->line, "net " + net + " reaches gates only, and no device drives it");
    }

    // Channel paths from each output to the rails
    for (const auto& port : t.ports) {
        if (rail(port)) continue;
        const auto& on = terminals.at(port);
        if (std::all_of(on.begin(), on.end(), [](const Terminal& x) { return x.role == "gate"; })) continue;
        std::set<std::string> seen{port};
        std::vector<std::string> todo{port};
        while (!todo.empty()) {
            std::string net = todo.back();
            todo.pop_back();
            if (rail(net)) continue;
            for (const auto& d : t.devices) {
                if (d.drain != net && d.source != net) continue;
                const std::string& other = d.drain == net ? d.source : d.drain;
                if (seen.insert(other).second) todo.push_back(other);
            }
        }
        for (const char* supply : {"VDD", "VSS"})
            if (!seen.count(supply))
                throw std::runtime_error(t.origin + ": output " + port + " of " + t.name + " has no path to " + supply + " through the devices");
    }
}

// One *.PININFO line: PORT:DIRECTION for ports of the .subckt
void read_directions(const std::vector<std::string>& w, Topology& t, int line) {
    for (size_t i = 1; i < w.size(); ++i) {
        auto colon = w[i].rfind(':');
        if (colon == std::string::npos) fail(t.origin, line, "'" + w[i] + "' in *.PININFO is not PORT:DIRECTION");
        std::string port = w[i].substr(0, colon), direction = w[i].substr(colon + 1);
        if (std::find(t.ports.begin(), t.ports.end(), port) == t.ports.end())
            fail(t.origin, line, "*.PININFO names " + port + ", which is not a port of " + t.name);
        if (direction != "I" && direction != "O" && direction != "B")
            fail(t.origin, line, "*.PININFO gives " + port + " the direction '" + direction + "', and a direction is I, O or B");
        if ((port == "VDD" || port == "VSS") && direction != "B")
            fail(t.origin, line, "*.PININFO gives the rail " + port + " the direction " + direction + ", and a rail is B");
        if (!t.directions.emplace(port, direction[0]).second) fail(t.origin, line, "*.PININFO gives port " + port + " a second direction");
    }
}

}  // namespace

Topology parse_topology(const std::string& text, const std::string& origin) {
    // Join continuation lines first, keeping the first line's number for messages. A *.PININFO line
    // is kept too, but SPICE reads it as a comment, so a continuation extends the statement before it.
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    std::string raw;
    int number_of_line = 0, statement = -1;
    while (std::getline(in, raw)) {
        ++number_of_line;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::string trimmed = raw.substr(0, raw.find(';'));
        size_t first = trimmed.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        trimmed = trimmed.substr(first);
        if (trimmed[0] == '*') {
            if (lower(words(trimmed)[0]) == "*.pininfo") lines.emplace_back(number_of_line, trimmed);
            continue;
        }
        if (trimmed[0] == '+') {
            if (statement < 0) fail(origin, number_of_line, "a continuation line with nothing to continue");
            lines[statement].second += " " + trimmed.substr(1);
        } else {
            statement = static_cast<int>(lines.size());
            lines.emplace_back(number_of_line, trimmed);
        }
    }

    Topology topology;
    topology.origin = origin;
    Format format = Format::None;
    bool inside = false, ended = false, directed = false;
    int subckt_line = 0;
    std::set<std::string> names;
    for (const auto& [line, content] : lines) {
        auto w = words(content);
        std::string head = lower(w[0]);
        if (head == "*.pininfo") {
            if (inside) read_directions(w, topology, line);
            directed |= inside;
            continue;
        }
        if (head == ".end" && !inside) break;
        if (head == ".subckt") {
            if (w.size() < 2) fail(origin, line, ".subckt has no name");
            if (inside || !topology.name.empty())
                fail(origin, line, "a second .subckt (" + w[1] + "): a netlist holds exactly one cell, and this one holds " + topology.name);
            topology.name = w[1];
            subckt_line = line;
            for (size_t i = 2; i < w.size(); ++i) {
                if (w[i].find('=') != std::string::npos) fail(origin, line, "parameters on the .subckt line are not read");
                topology.ports.push_back(w[i]);
            }
            inside = true;
        } else if (head == ".ends") {
            if (!inside) fail(origin, line, ".ends without .subckt");
            inside = false;
            ended = true;
        } else if (head[0] == 'm' || (head[0] == 'x' && w.size() >= 6 && lower(w[5]).rfind("sg13_lv_", 0) == 0)) {
            if (!inside) fail(origin, line, "a device outside the .subckt");
            Device d = device(w, origin, line, format);
            if (!names.insert(lower(d.name)).second) fail(origin, line, "device " + d.name + " is named twice");
            topology.devices.push_back(d);
        } else if (head[0] == '.') {
            fail(origin, line, "'" + w[0] + "' is not read here: a topology holds one .subckt of MOS devices");
        } else {
            fail(origin, line, "'" + w[0] + "' is " + what_is(head[0]) + ": a topology holds only MOS devices, " + formats);
        }
    }
    if (topology.name.empty()) throw std::runtime_error(origin + ": no .subckt found");
    if (!ended) throw std::runtime_error(origin + ": .subckt " + topology.name + " has no .ends");
    for (const char* rail : {"VDD", "VSS"})
        if (std::find(topology.ports.begin(), topology.ports.end(), rail) == topology.ports.end())
            throw std::runtime_error(origin + ": .subckt " + topology.name + " has no port " + rail);
    if (directed)
        for (const auto& port : topology.ports)
            if (port != "VDD" && port != "VSS" && !topology.directions.count(port))
                fail(origin, subckt_line, "port " + port + " of " + topology.name + " has no direction in *.PININFO");
    for (const auto& d : topology.devices) {
        std::string supply = d.type == Row::N ? "VSS" : "VDD";
        if (d.bulk != supply)
            throw std::runtime_error(origin + ": the bulk of " + d.name + " must be " + supply);
    }

    // In the PDK's format the narrowest finger of each type is one unit.
    if (format == Format::Kit) {
        for (Row row : {Row::N, Row::P}) {
            double unit = 0;
            for (const auto& d : topology.devices)
                if (d.type == row && (unit == 0 || d.w / d.fingers < unit)) unit = d.w / d.fingers;
            for (auto& d : topology.devices)
                if (d.type == row) d.w /= unit;
        }
    }
    check_gate(topology);
    return topology;
}

Topology read_topology(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("can't read the netlist " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_topology(text.str(), path);
}

bool SizedCell::is_port(const std::string& net) const {
    return std::find(ports.begin(), ports.end(), net) != ports.end();
}

bool SizedCell::leaves(const std::string& net) const {
    return is_port(net) || std::find(seam_nets.begin(), seam_nets.end(), net) != seam_nets.end();
}

std::vector<std::string> SizedCell::nets() const {
    std::vector<std::string> out = ports;
    for (const auto& n : seam_nets)
        if (std::find(out.begin(), out.end(), n) == out.end()) out.push_back(n);
    for (const auto& t : transistors)
        for (const auto& n : {t.drain, t.gate, t.source})
            if (std::find(out.begin(), out.end(), n) == out.end()) out.push_back(n);
    return out;
}

namespace {

std::string microns(Coord nm) {
    std::ostringstream s;
    s << nm / 1000.0 << " um";
    return s.str();
}

}  // namespace

SizedCell size_cell(const Topology& topology, const Sizing& sizing, const Template& tmpl, Coord grid) {
    if (!(sizing.drive > 0) || !(sizing.ratio > 0) || !(sizing.stack >= 1))
        throw std::runtime_error(topology.name + ": drive and ratio must be positive and the stack factor at least 1");
    if (sizing.base_width <= 0 || sizing.length <= 0) throw std::runtime_error(topology.name + ": no base width or length");

    SizedCell cell;
    cell.name = topology.name;
    cell.ports = topology.ports;
    cell.directions = topology.directions;
    cell.sizing = sizing;

    // A device sits in a series stack where one of its diffusions is a net that only diffusions of its own kind reach.
    auto internal = [&](const std::string& net, Row type) {
        if (std::find(topology.ports.begin(), topology.ports.end(), net) != topology.ports.end()) return false;
        for (const auto& d : topology.devices) {
            if (d.gate == net) return false;
            if ((d.drain == net || d.source == net) && d.type != type) return false;
        }
        return true;
    };

    for (const auto& d : topology.devices) {
        if (d.length != 0 && d.length != sizing.length)
            fail(topology.origin, d.line, "l of " + d.name + " is " + microns(d.length) + ": the cells are drawn at a gate length of " +
                                              microns(sizing.length) + " only");
        bool stacked = internal(d.drain, d.type) || internal(d.source, d.type);
        double um = d.w * sizing.base_width / 1000.0 * sizing.drive;
        if (d.type == Row::P) um *= sizing.ratio;
        if (stacked) {
            um *= sizing.stack;
            cell.stacked.insert(d.name);
        }
        Coord total = static_cast<Coord>(std::llround(um * 1000.0 / grid)) * grid;
        Coord band = tmpl.band(d.type);
        int fingers = std::max(d.fingers, static_cast<int>((total + band - 1) / band));
        Coord each = static_cast<Coord>(std::llround(static_cast<double>(total) / fingers / grid)) * grid;
        if (each < 2 * tmpl.diff_half)
            throw std::runtime_error(topology.name + ": device " + d.name + " is " + std::to_string(each) +
                                     " nm wide, narrower than a contacted diffusion (" + std::to_string(2 * tmpl.diff_half) + " nm)");
        for (int f = 0; f < fingers; ++f) {
            Transistor t;
            t.device = d.name;
            t.name = fingers == 1 ? d.name : d.name + "_" + std::to_string(f);
            t.type = d.type;
            t.drain = d.drain;
            t.gate = d.gate;
            t.source = d.source;
            t.w = each;
            cell.transistors.push_back(t);
        }
    }
    return cell;
}

std::string schematic_text(const SizedCell& cell) {
    std::ostringstream out;
    auto um = [](Coord nm) {
        std::ostringstream s;
        s << std::fixed << std::setprecision(3) << nm / 1000.0 << "u";
        return s.str();
    };
    out << "* " << cell.name << " sized by agmat: drive " << cell.sizing.drive << ", Wp/Wn " << cell.sizing.ratio
        << ", stack factor " << cell.sizing.stack << "\n";
    out << ".subckt " << cell.name;
    for (const auto& p : cell.ports) out << " " << p;
    out << "\n";
    if (!cell.directions.empty()) {
        out << "*.PININFO";
        for (const auto& p : cell.ports)
            if (cell.directions.count(p)) out << " " << p << ":" << cell.directions.at(p);
        out << "\n";
    }
    for (const auto& t : cell.transistors) {
        out << (t.name[0] == 'X' || t.name[0] == 'x' ? "" : "X") << t.name << " " << t.drain << " " << t.gate << " " << t.source << " " << cell.supply(t.type) << " "
            << (t.type == Row::N ? cell.sizing.nmos_model : cell.sizing.pmos_model) << " w=" << um(t.w)
            << " l=" << um(cell.sizing.length) << " ng=1 m=1\n";
    }
    out << ".ends " << cell.name << "\n";
    return out.str();
}

}  // namespace agmat
