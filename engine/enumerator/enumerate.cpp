// agmat-enumerate: a brute-force check of a cell's width, with no solver code

#include <algorithm>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <tuple>

#include "bound.hpp"
#include "emit.hpp"
#include "routing_graph.hpp"

namespace agmat {
namespace {

const char* usage =
    "usage: agmat-enumerate REQUEST.json WIDTH [--nodes N] [--tries M] [--all] [--no-cuts] [--no-distances]\n"
    "  Tries every placement at each width up to WIDTH sites and searches each for a routing. Under WIDTH\n"
    "  each search runs to its end; at WIDTH a placement's search stops after M nodes (default 20000) and\n"
    "  the next is tried. Exits 0 when no width under WIDTH holds a layout and WIDTH holds one, 1 when\n"
    "  that is not so, 3 when the search under WIDTH reaches N nodes (default 50000000) first, 2 on bad input.\n"
    "  --all searches every placement at WIDTH too and prints each one's outcome; the two --no options\n"
    "  turn off a pruning rule, for the test that compares each with the search without it.\n";

struct LimitReached {};

struct Cell {
    RuleTable rules;
    Template tmpl;
    SizedCell cell;
};

Cell read_request(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("can't read " + path);
    std::stringstream text;
    text << in.rdbuf();
    auto j = nlohmann::json::parse(text.str());
    RuleTable rules = RuleTable::load(j.at("rules").get<std::string>());
    if (j.at("kit").get<std::string>() != rules.kit()) throw std::runtime_error("the request's kit is not the rule table's");
    Sizing sizing;
    const auto& s = j.at("sizing");
    sizing.drive = s.at("drive").get<double>();
    sizing.ratio = s.at("ratio").get<double>();
    sizing.stack = s.at("stack").get<double>();
    sizing.base_width = static_cast<Coord>(std::llround(s.at("base_width").get<double>() * 1000));
    sizing.length = static_cast<Coord>(std::llround(s.at("length").get<double>() * 1000));
    Template tmpl = Template::load(j.at("template").get<std::string>(), rules, sizing.length);
    Topology topology = read_topology(j.at("netlist").get<std::string>());
    SizedCell cell = size_cell(topology, sizing, tmpl, rules.grid());
    return {std::move(rules), std::move(tmpl), std::move(cell)};
}

// Placements: each row's arrangements, slot by slot

struct Rows {
    const SizedCell& cell;
    int break_slots;
    std::vector<std::vector<SlotContent>> out;

    std::string side(int t, bool flipped, bool right) const {
        const Transistor& tr = cell.transistors[t];
        return (right != flipped) ? tr.drain : tr.source;
    }

    void arrange(Row row, int slots) {
        std::vector<int> members;
        for (size_t i = 0; i < cell.transistors.size(); ++i)
            if (cell.transistors[i].type == row) members.push_back(static_cast<int>(i));
        auto shareable = shareable_nets(cell, row);
        std::set<std::string> share(shareable.begin(), shareable.end());
        std::set<std::string> diffusion_nets;
        for (int m : members) {
            diffusion_nets.insert(cell.transistors[m].drain);
            diffusion_nets.insert(cell.transistors[m].source);
        }
        std::vector<SlotContent> row_slots(slots);
        std::vector<bool> used(cell.transistors.size(), false);
        if (members.empty()) {
            out.push_back(row_slots);
            return;
        }
        std::function<void(int, int)> place = [&](int s, int placed) {
            if (s == slots) {
                if (placed != static_cast<int>(members.size())) return;
                auto done = row_slots;
                for (int i = 0; i < slots; ++i) {
                    if (done[i].type != SlotContent::Contacted) continue;
                    bool left = i > 0 && done[i - 1].type == SlotContent::Gate, right = i + 1 < slots && done[i + 1].type == SlotContent::Gate;
                    if (!left && !right) return;
                    Coord w = 0;
                    if (left) w = std::max(w, cell.transistors[done[i - 1].transistor].w);
                    if (right) w = std::max(w, cell.transistors[done[i + 1].transistor].w);
                    done[i].width = w;
                }
                out.push_back(done);
                return;
            }
            const SlotContent* prev = s > 0 ? &row_slots[s - 1] : nullptr;
            bool after_gate = prev && prev->type == SlotContent::Gate;
            bool after_shared = prev && prev->type == SlotContent::Uncontacted;
            // what the previous slots ask of this one
            auto try_slot = [&](const SlotContent& c) {
                row_slots[s] = c;
                place(s + 1, placed + (c.type == SlotContent::Gate));
                row_slots[s] = SlotContent{};
            };
            if (!after_gate && !after_shared) try_slot(SlotContent{});
            // a contact: none within break_slots before
            bool near_contact = false;
            for (int d = 1; d <= break_slots && s - d >= 0; ++d) near_contact |= row_slots[s - d].type == SlotContent::Contacted;
            if (!after_shared && !near_contact)
                for (const auto& net : diffusion_nets) {
                    if (after_gate && side(prev->transistor, prev->flipped, true) != net) continue;
                    SlotContent c;
                    c.type = SlotContent::Contacted;
                    c.net = net;
                    try_slot(c);
                }
            if (after_gate && s + 1 < slots) {
                SlotContent c;
                c.type = SlotContent::Uncontacted;
                try_slot(c);
            }
            if (s == 0 || s + 1 == slots || !prev || prev->type == SlotContent::Empty) return;
            for (int m : members) {
                if (used[m]) continue;
                for (bool flip : {false, true}) {
                    const Transistor& tr = cell.transistors[m];
                    if (flip && tr.drain == tr.source) continue;
                    std::string left = side(m, flip, false);
                    if (prev->type == SlotContent::Contacted && prev->net != left) continue;
                    if (prev->type == SlotContent::Gate && (side(prev->transistor, prev->flipped, true) != left || !share.count(left))) continue;
                    if (prev->type == SlotContent::Uncontacted) {
                        const SlotContent& g = row_slots[s - 2];
                        if (side(g.transistor, g.flipped, true) != left || !share.count(left)) continue;
                    }
                    SlotContent c;
                    c.type = SlotContent::Gate;
                    c.transistor = m;
                    c.flipped = flip;
                    used[m] = true;
                    try_slot(c);
                    used[m] = false;
                }
            }
        };
        place(0, 0);
    }
};

std::vector<std::vector<SlotContent>> arrangements(const SizedCell& cell, Row row, int slots, int break_slots) {
    Rows r{cell, break_slots, {}};
    if (slots > 0) r.arrange(row, slots);
    return r.out;
}

// Routing: a depth-first search, net by net, path by path

class Search {
public:
    Search(const Cell& c, const RoutingGraph& g, const std::vector<TrackCrossing>& crossings, const std::vector<SlotContent> (&rows)[2],
           bool cuts, bool distances, std::uint64_t& nodes, std::uint64_t limit)
        : c_(c), g_(g), crossings_(crossings), rows_(rows), cuts_(cuts), distances_(distances), nodes_(nodes), limit_(limit) {
        nets_ = c.cell.nets();
        for (size_t i = 0; i < nets_.size(); ++i) index_[nets_[i]] = static_cast<int>(i);
        int count = static_cast<int>(g.elements.size());
        net_.assign(count, -1);
        blocked_.assign(count, false);
        conflicts_.assign(count, {});
        for (const auto& k : g.conflicts) {
            conflicts_[k.a].push_back({k.b, k.same_net_ok});
            conflicts_[k.b].push_back({k.a, k.same_net_ok});
        }
        terminals_.assign(nets_.size(), {});
        for (int e = 0; e < count; ++e) {
            const Element& x = g.elements[e];
            int row = static_cast<int>(x.row);
            if (x.kind == Kind::Rail) fix(e, index_.at(x.fixed_net));
            if (x.kind == Kind::GateStub) {
                const SlotContent& s = rows[row][x.slot];
                if (s.type == SlotContent::Gate) fix(e, index_.at(c.cell.transistors[s.transistor].gate));
                else blocked_[e] = true;
            }
            if (x.kind == Kind::DiffContact) {
                const SlotContent& s = rows[row][x.slot];
                if (s.type == SlotContent::Contacted && s.width == x.offset) fix(e, index_.at(s.net));
                else blocked_[e] = true;
            }
            if (x.kind == Kind::GateContact && rows[row][x.slot].type != SlotContent::Gate) blocked_[e] = true;
            if (x.kind == Kind::PolyBridge && (rows[row][x.slot].type != SlotContent::Gate || rows[row][x.slot2].type != SlotContent::Gate)) blocked_[e] = true;
        }
        for (const auto& p : c.cell.ports)
            if (p != "VDD" && p != "VSS") ports_.insert(index_.at(p));
    }

    // True where a routing passes the engine's drawing checks
    bool run() {
        for (int e = 0; e < static_cast<int>(net_.size()); ++e)
            if (net_[e] >= 0)
                for (const auto& [o, same_ok] : conflicts_[e])
                    if (net_[o] >= 0 && (net_[o] != net_[e] || !same_ok)) return false;
        std::vector<int> order;
        for (size_t n = 0; n < nets_.size(); ++n)
            if (terminals_[n].size() > 1 || ports_.count(static_cast<int>(n))) order.push_back(static_cast<int>(n));
        // supplies first, then gate nets, then the rest
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return rank(a) < rank(b); });
        order_ = order;
        if (cuts_ && !cut_capacity(0)) return false;
        return route(0);
    }

    std::vector<int> nets() const { return net_; }

private:
    const Cell& c_;
    const RoutingGraph& g_;
    const std::vector<TrackCrossing>& crossings_;  // every line's, with the exclusive tracks
    const std::vector<SlotContent> (&rows_)[2];
    bool cuts_, distances_;
    std::uint64_t& nodes_;
    std::uint64_t limit_;
    std::vector<std::string> nets_;
    std::map<std::string, int> index_;
    std::vector<int> net_;
    std::vector<bool> blocked_;
    std::vector<std::vector<std::pair<int, bool>>> conflicts_;
    std::vector<std::vector<int>> terminals_;
    std::set<int> ports_;
    std::vector<int> order_;

    void fix(int e, int n) {
        net_[e] = n;
        if (is_vertex(g_.elements[e].kind)) terminals_[n].push_back(e);
    }

    int rank(int n) const {
        const std::string& name = nets_[n];
        if (name == "VDD" || name == "VSS") return 0;
        for (const auto& tr : c_.cell.transistors)
            if (tr.gate == name) return 1;
        return 2;
    }

    bool allowed(int e, int n) const {
        const Element& x = g_.elements[e];
        if (x.kind == Kind::Access) return ports_.count(n) > 0;
        return true;
    }

    // Net n may take element e as things stand
    bool free_for(int e, int n) const {
        if (net_[e] == n) return true;
        if (net_[e] >= 0 || blocked_[e] || !allowed(e, n)) return false;
        for (const auto& [o, same_ok] : conflicts_[e])
            if (net_[o] >= 0 && (net_[o] != n || !same_ok)) return false;
        return true;
    }

    void tick() {
        if (++nodes_ > limit_) throw LimitReached{};
    }

    // Terminals of net n still apart from the piece that holds its first
    std::vector<int> piece(int n) const {
        std::set<int> seen = {terminals_[n].front()};
        std::vector<int> stack = {terminals_[n].front()};
        while (!stack.empty()) {
            int v = stack.back();
            stack.pop_back();
            for (int l : g_.incident[v]) {
                const Link& link = g_.links[l];
                int u = link.a == v ? link.b : link.a;
                if (net_[u] != n || (link.element >= 0 && net_[link.element] != n) || seen.count(u)) continue;
                seen.insert(u);
                stack.push_back(u);
            }
        }
        return {seen.begin(), seen.end()};
    }

    bool net_done(int n) const {
        auto p = piece(n);
        std::set<int> in(p.begin(), p.end());
        for (int t : terminals_[n])
            if (!in.count(t)) return false;
        if (ports_.count(n)) {
            bool landing = false;
            for (int v : p) landing |= g_.elements[v].kind == Kind::Access;
            if (!landing) return false;
        }
        return true;
    }

    bool route(size_t i) {
        if (i == order_.size()) return judge();
        int n = order_[i];
        if (net_done(n)) {
            if (cuts_ && !cut_capacity(i + 1)) return false;
            return route(i + 1);
        }
        auto from = piece(n);
        std::set<int> in(from.begin(), from.end());
        std::set<int> targets;
        for (int t : terminals_[n])
            if (!in.count(t)) targets.insert(t);
        bool want_landing = targets.empty();
        if (want_landing)
            for (size_t v = 0; v < g_.elements.size(); ++v)
                if (g_.elements[v].kind == Kind::Access && free_for(static_cast<int>(v), n)) targets.insert(static_cast<int>(v));
        // Links from each vertex to the nearest target over what net n may still take: no path can
        // end on a target in fewer, so a branch with fewer steps left than that is cut.
        std::vector<int> distance(g_.elements.size(), -1);
        std::vector<int> queue(targets.begin(), targets.end());
        for (int t : queue) distance[t] = 0;
        for (size_t q = 0; q < queue.size(); ++q) {
            int v = queue[q];
            for (int l : g_.incident[v]) {
                const Link& link = g_.links[l];
                int u = link.a == v ? link.b : link.a;
                if (distance[u] >= 0 || !free_for(u, n) || (link.element >= 0 && !free_for(link.element, n))) continue;
                distance[u] = distance[v] + 1;
                queue.push_back(u);
            }
        }
        if (!distances_) std::fill(distance.begin(), distance.end(), 0);
        int shortest = -1;
        for (int v : from)
            if (distance[v] >= 0 && (shortest < 0 || distance[v] < shortest)) shortest = distance[v];
        if (shortest < 0) return false;
        // Paths of each length in turn, so shorter ones come first. A length that no path reaches,
        // with no branch cut by the distance that a longer one might take, ends the search of this net.
        int most = static_cast<int>(g_.elements.size());
        for (int length = std::max(1, shortest); length <= most; ++length) {
            bool reached = false;
            std::vector<int> taken;
            if (extend(n, from, in, targets, want_landing, length, taken, reached, distance, i)) return true;
            if (!reached) break;
        }
        return false;
    }

    // Take e for net n, with the Metal2 node under a via; undone by `give_back`
    bool take(int e, int n, std::vector<int>& taken) {
        if (net_[e] == n) return true;
        if (!free_for(e, n)) return false;
        net_[e] = n;
        taken.push_back(e);
        if (g_.elements[e].kind == Kind::Via)
            for (int l : g_.incident[e]) {
                const Link& link = g_.links[l];
                int u = link.a == e ? link.b : link.a;
                if (g_.elements[u].kind == Kind::M2Node && !take(u, n, taken)) return false;
            }
        return true;
    }

    void give_back(std::vector<int>& taken, size_t to) {
        while (taken.size() > to) {
            net_[taken.back()] = -1;
            taken.pop_back();
        }
    }

    // Paths of exactly `left` more links from any vertex of the piece; each that ends on a target
    // (or, for a landing, on an Access) goes on to the rest of the routing.
    bool extend(int n, const std::vector<int>& from, std::set<int>& in, const std::set<int>& targets, bool want_landing, int left,
                std::vector<int>& taken, bool& reached, const std::vector<int>& distance, size_t i) {
        std::function<bool(int, int)> step = [&](int v, int remaining) -> bool {
            tick();
            if (remaining == 0) {
                reached = true;
                bool end = targets.count(v) > 0;
                if (!end) return false;
                return route(i);
            }
            for (int l : g_.incident[v]) {
                const Link& link = g_.links[l];
                int u = link.a == v ? link.b : link.a;
                if (in.count(u)) continue;
                if (distance[u] < 0 || distance[u] > remaining - 1) {
                    reached |= free_for(u, n);  // a longer path may still get there
                    continue;
                }
                if (targets.count(u) && remaining > 1) continue;  // a target ends its path
                size_t mark = taken.size();
                if ((link.element < 0 || take(link.element, n, taken)) && take(u, n, taken)) {
                    in.insert(u);
                    if (step(u, remaining - 1)) return true;
                    in.erase(u);
                }
                give_back(taken, mark);
            }
            return false;
        };
        for (int v : from)
            if (step(v, left)) return true;
        return false;
    }

    // Every net whose routing has not begun and whose terminals lie on both sides of the line between
    // two neighbouring slots needs a track of that line to itself, free of other nets.
    bool cut_capacity(size_t first) const {
        std::vector<int> waiting;
        for (size_t k = first; k < order_.size(); ++k) {
            int n = order_[k];
            bool begun = false;
            for (size_t e = 0; e < net_.size(); ++e) begun |= net_[e] == n && !is_terminal(g_.elements[e].kind);
            if (!begun && rank(n) > 0) waiting.push_back(n);
        }
        if (waiting.empty()) return true;
        for (int s = 0; s + 1 < g_.slots; ++s) {
            Coord line = (c_.tmpl.slot_x(s) + c_.tmpl.slot_x(s + 1)) / 2;
            std::map<int, std::set<int>> tracks_of;
            std::vector<int> crossing;
            for (int n : waiting) {
                bool left = false, right = false;
                for (int t : terminals_[n]) {
                    if (g_.elements[t].kind == Kind::Rail) continue;
                    (centre_x(g_.elements[t]) < line ? left : right) = true;
                }
                if (!(left && right)) continue;
                bool unlimited = false;
                for (size_t k = 0; k < crossings_.size(); ++k) {
                    const TrackCrossing& t = crossings_[k];
                    if (t.line != s) continue;
                    for (const auto& link : t.links) {
                        bool open = true;
                        for (int e : link) open &= free_for(e, n);
                        if (!open) continue;
                        if (t.exclusive) tracks_of[n].insert(static_cast<int>(k));
                        else unlimited = true;
                    }
                }
                if (unlimited) continue;
                if (tracks_of[n].empty()) return false;
                crossing.push_back(n);
            }
            // One net to an exclusive track: a matching of the crossing nets into tracks
            std::map<int, int> holder;
            std::function<bool(int, std::set<int>&)> assign = [&](int n, std::set<int>& seen) {
                for (int t : tracks_of[n]) {
                    if (seen.count(t)) continue;
                    seen.insert(t);
                    if (!holder.count(t) || assign(holder[t], seen)) {
                        holder[t] = n;
                        return true;
                    }
                }
                return false;
            };
            for (int n : crossing) {
                std::set<int> seen;
                if (!assign(n, seen)) return false;
            }
        }
        return true;
    }

    bool judge() {
        Layout layout;
        layout.sites = g_.sites;
        layout.slots = g_.slots;
        layout.graph = g_;
        layout.nets = nets_;
        layout.rows[0] = rows_[0];
        layout.rows[1] = rows_[1];
        layout.element_net = net_;
        Drawing d = draw(c_.cell, c_.tmpl, layout);
        return self_check(d, c_.rules).empty() && pin_faults(d, c_.tmpl, c_.rules).empty();
    }
};

}  // namespace
}  // namespace agmat

int main(int argc, char** argv) {
    using namespace agmat;
    if (argc < 3) {
        std::cerr << usage;
        return 2;
    }
    std::uint64_t limit = 50000000, tries = 20000;
    bool cuts = true, distances = true, all = false;
    int width = 0;
    try {
        width = std::stoi(argv[2]);
        for (int i = 3; i < argc; ++i) {
            std::string a = argv[i];
            if (a == "--nodes" && i + 1 < argc) limit = std::stoull(argv[++i]);
            else if (a == "--tries" && i + 1 < argc) tries = std::stoull(argv[++i]);
            else if (a == "--no-cuts") cuts = false;
            else if (a == "--no-distances") distances = false;
            else if (a == "--all") all = true;
            else throw std::invalid_argument(a);
        }
    } catch (const std::exception&) {
        std::cerr << usage;
        return 2;
    }
    try {
        Cell c = read_request(argv[1]);
        Bound bound = lower_bound(c.cell, c.tmpl);
        std::uint64_t nodes = 0;
        int verdict = 0;
        for (int sites = 1; sites <= width; ++sites) {
            int slots = c.tmpl.slots_for(sites);
            auto n_rows = arrangements(c.cell, Row::N, slots, bound.break_slots);
            auto p_rows = arrangements(c.cell, Row::P, slots, bound.break_slots);
            std::uint64_t placements = n_rows.size() * p_rows.size(), routed = 0, before = nodes, given_up = 0;
            bool limit_reached = false;
            if (placements > 0) {
                RoutingGraph g = build_routing_graph(c.cell, c.tmpl, c.rules, sites);
                std::vector<TrackCrossing> crossings;
                auto collide = collisions(g);
                for (int s = 0; s + 1 < g.slots; ++s)
                    for (auto& t : line_crossings(g, c.tmpl, s, collide)) crossings.push_back(std::move(t));
                // Placements whose gate nets lie nearly straight across the rows first: this orders
                // the search and leaves none out.
                auto gate_slots = [&](const std::vector<SlotContent>& row) {
                    std::map<std::string, std::vector<int>> at;
                    for (int s = 0; s < static_cast<int>(row.size()); ++s)
                        if (row[s].type == SlotContent::Gate) at[c.cell.transistors[row[s].transistor].gate].push_back(s);
                    return at;
                };
                std::vector<std::tuple<int, size_t, size_t>> order;
                for (size_t a = 0; a < n_rows.size(); ++a)
                    for (size_t b = 0; b < p_rows.size(); ++b) {
                        auto na = gate_slots(n_rows[a]), pb = gate_slots(p_rows[b]);
                        int apart = 0;
                        for (const auto& [net, slots_n] : na) {
                            auto it = pb.find(net);
                            if (it == pb.end()) continue;
                            for (size_t k = 0; k < slots_n.size() && k < it->second.size(); ++k) apart += std::abs(slots_n[k] - it->second[k]);
                        }
                        order.emplace_back(apart, a, b);
                    }
                std::stable_sort(order.begin(), order.end());
                for (const auto& [apart, a, b] : order) {
                    std::vector<SlotContent> rows[2] = {n_rows[a], p_rows[b]};
                    // Under the width every search must end; at it, one that routes is enough.
                    std::uint64_t spent = 0;
                    std::string outcome = "refuted";
                    try {
                        Search search(c, g, crossings, rows, cuts, distances, spent, sites < width ? limit - (nodes - before) : tries);
                        if (search.run()) {
                            ++routed;
                            outcome = "routed";
                        }
                    } catch (const LimitReached&) {
                        if (sites < width) limit_reached = true;
                        else ++given_up;
                        outcome = "given up";
                    }
                    nodes += spent;
                    if (all && sites == width) std::cout << "  placement " << a << "." << b << ": " << outcome << " after " << spent << " nodes\n";
                    // One routed placement settles a width: found at the width, a mismatch under it.
                    bool settled = routed && (sites < width || !all);
                    if (limit_reached || settled) break;
                }
            }
            std::cout << c.cell.name << " " << sites << " sites: " << placements << " placements, " << routed << " routed, "
                      << (nodes - before) << " nodes" << (given_up ? ", " + std::to_string(given_up) + " given up" : "")
                      << (limit_reached ? ", node limit reached" : "") << "\n";
            if (limit_reached) {
                std::cout << c.cell.name << ": the search reached its limit of " << limit << " nodes at " << sites << " sites\n";
                return 3;
            }
            if (sites < width && routed > 0) {
                std::cout << c.cell.name << ": a legal layout at " << sites << " sites, narrower than " << width << "\n";
                verdict = 1;
            }
            if (sites == width && routed == 0) {
                std::cout << c.cell.name << ": no layout found at " << width << " sites\n";
                verdict = 1;
            }
        }
        return verdict;
    } catch (const std::exception& e) {
        std::cerr << "agmat-enumerate: " << e.what() << "\n";
        return 2;
    }
}
