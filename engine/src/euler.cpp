#include "euler.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

namespace agmat {

namespace {

const size_t most_in_row = 8;  // 8! orders times 2^8 flips in a row of one group
const size_t most_kept = 200000;  // orders collected before they are sorted
const size_t most_groups = 6;     // every order of the groups is tried

// One row of one group, left to right
struct RowOrder {
    std::vector<int> order;
    std::vector<bool> flipped;
    int breaks = 0;
    std::string left, right;  // outer diffusion nets
};

struct GroupOption {
    RowOrder rows[2];
    int breaks() const { return rows[0].breaks + rows[1].breaks; }
};

std::string left_net(const Transistor& t, bool flipped) { return flipped ? t.drain : t.source; }
std::string right_net(const Transistor& t, bool flipped) { return flipped ? t.source : t.drain; }

// The fewest breaks of each gate-net sequence of one row, with one order for each pair of outer nets.
std::map<std::vector<std::string>, std::vector<RowOrder>> row_orders(const SizedCell& cell, std::vector<int> members) {
    std::map<std::vector<std::string>, std::vector<RowOrder>> best;
    if (members.empty()) {
        best[{}].push_back({});
        return best;
    }
    std::sort(members.begin(), members.end());
    size_t n = members.size();
    do {
        for (unsigned mask = 0; mask < (1u << n); ++mask) {
            RowOrder r;
            r.order = members;
            std::vector<std::string> gates;
            for (size_t i = 0; i < n; ++i) {
                r.flipped.push_back(mask >> i & 1);
                gates.push_back(cell.transistors[members[i]].gate);
                if (i > 0 && right_net(cell.transistors[members[i - 1]], r.flipped[i - 1]) != left_net(cell.transistors[members[i]], r.flipped[i]))
                    ++r.breaks;
            }
            // A device whose drain is its source gives the same row either way.
            bool redundant = false;
            for (size_t i = 0; i < n; ++i) {
                const auto& t = cell.transistors[members[i]];
                if (t.drain == t.source && r.flipped[i]) redundant = true;
            }
            if (redundant) continue;
            r.left = left_net(cell.transistors[members.front()], r.flipped.front());
            r.right = right_net(cell.transistors[members.back()], r.flipped.back());
            auto& list = best[gates];
            if (!list.empty() && r.breaks > list.front().breaks) continue;
            if (!list.empty() && r.breaks < list.front().breaks) list.clear();
            bool seen = false;
            for (const auto& o : list) seen |= o.left == r.left && o.right == r.right;
            if (!seen) list.push_back(r);
        }
    } while (std::next_permutation(members.begin(), members.end()));
    return best;
}

// The half-columns between each signal net's outermost terminals, summed
int span_of(const SizedCell& cell, const GuideOrder& g) {
    std::map<std::string, std::pair<int, int>> reach;
    auto touch = [&](const std::string& net, int at) {
        auto [it, fresh] = reach.emplace(net, std::make_pair(at, at));
        if (!fresh) it->second = {std::min(it->second.first, at), std::max(it->second.second, at)};
    };
    for (int row = 0; row < 2; ++row)
        for (size_t i = 0; i < g.order[row].size(); ++i) {
            const auto& t = cell.transistors[g.order[row][i]];
            int column = 2 * static_cast<int>(i) + 1;
            touch(t.gate, column);
            touch(left_net(t, g.flipped[row][i]), column - 1);
            touch(right_net(t, g.flipped[row][i]), column + 1);
        }
    int span = 0;
    for (const auto& [net, r] : reach)
        if (net != "VDD" && net != "VSS") span += r.second - r.first;
    return span;
}

}  // namespace

std::vector<GuideOrder> euler_orders(const SizedCell& cell, const Bound& bound, const std::vector<std::vector<std::string>>& groups,
                                     size_t limit) {
    if (groups.empty()) return {};
    if (groups.size() > most_groups)
        throw std::runtime_error("guide: " + std::to_string(groups.size()) + " groups, and at most " + std::to_string(most_groups) + " are ordered");

    // Each transistor's group, by its device's name
    std::map<std::string, int> group_of;
    for (size_t g = 0; g < groups.size(); ++g)
        for (const auto& name : groups[g])
            if (!group_of.emplace(name, static_cast<int>(g)).second)
                throw std::runtime_error("guide: device " + name + " is in more than one group");
    std::set<std::string> devices;
    for (const auto& t : cell.transistors) devices.insert(t.device);
    for (const auto& [name, g] : group_of)
        if (!devices.count(name)) throw std::runtime_error("guide: group " + std::to_string(g + 1) + " names " + name + ", which is no device of " + cell.name);
    for (const auto& name : devices)
        if (!group_of.count(name)) throw std::runtime_error("guide: device " + name + " is in no group");

    std::vector<std::vector<GroupOption>> options(groups.size());
    for (size_t g = 0; g < groups.size(); ++g) {
        std::vector<int> members[2];
        for (size_t i = 0; i < cell.transistors.size(); ++i)
            if (group_of.at(cell.transistors[i].device) == static_cast<int>(g))
                members[static_cast<int>(cell.transistors[i].type)].push_back(static_cast<int>(i));
        std::string name = "guide: group " + std::to_string(g + 1);
        for (int row = 0; row < 2; ++row)
            if (members[row].size() > most_in_row)
                throw std::runtime_error(name + " has " + std::to_string(members[row].size()) + " transistors in one row, and at most " +
                                         std::to_string(most_in_row) + " are ordered");
        auto n = row_orders(cell, members[0]), p = row_orders(cell, members[1]);
        for (const auto& [gates, ns] : n) {
            auto it = p.find(gates);
            if (it == p.end()) continue;
            for (const auto& a : ns)
                for (const auto& b : it->second) options[g].push_back({{a, b}});
        }
        if (options[g].empty())
            throw std::runtime_error(name + " has no common gate order: its NMOS and PMOS gates differ in nets or in number");
        // A group's worse options can still share a diffusion with its neighbours, so one break more is kept.
        int fewest = options[g].front().breaks();
        for (const auto& o : options[g]) fewest = std::min(fewest, o.breaks());
        options[g].erase(std::remove_if(options[g].begin(), options[g].end(), [&](const GroupOption& o) { return o.breaks() > fewest + 1; }),
                         options[g].end());
    }

    // The groups side by side in every order, one option each. The first pass finds the fewest
    // breaks, the second keeps the orders within one break of it.
    std::vector<size_t> sequence(groups.size());
    for (size_t g = 0; g < groups.size(); ++g) sequence[g] = g;
    std::vector<GuideOrder> out;
    int fewest = -1;
    bool keeping = false;
    GuideOrder partial;
    std::function<void(size_t, int)> extend = [&](size_t at, int breaks) {
        if (fewest >= 0 && breaks > fewest + (keeping ? 1 : 0)) return;
        if (keeping && out.size() >= most_kept) return;
        if (at == groups.size()) {
            if (!keeping) {
                fewest = fewest < 0 ? breaks : std::min(fewest, breaks);
                return;
            }
            GuideOrder order = partial;
            order.span = span_of(cell, order);
            // An island more than the bound's costs its empty slots and one more contact.
            for (int row = 0; row < 2; ++row) {
                const RowBound& b = bound.rows[row];
                int over = std::max(0, order.breaks[row] + 1 - b.trails);
                order.slots = std::max(order.slots, b.slots + over * (bound.break_slots + 1));
            }
            out.push_back(std::move(order));
            return;
        }
        for (const auto& o : options[sequence[at]]) {
            GuideOrder saved = partial;
            int added = 0;
            for (int row = 0; row < 2; ++row) {
                const RowOrder& r = o.rows[row];
                if (!partial.order[row].empty() && right_net(cell.transistors[partial.order[row].back()], partial.flipped[row].back()) != r.left) {
                    ++partial.breaks[row];
                    ++added;
                }
                partial.order[row].insert(partial.order[row].end(), r.order.begin(), r.order.end());
                partial.flipped[row].insert(partial.flipped[row].end(), r.flipped.begin(), r.flipped.end());
                partial.breaks[row] += r.breaks;
                added += r.breaks;
            }
            extend(at + 1, breaks + added);
            partial = std::move(saved);
        }
    };
    for (keeping = false;; keeping = true) {
        std::sort(sequence.begin(), sequence.end());
        do extend(0, 0);
        while (std::next_permutation(sequence.begin(), sequence.end()));
        if (keeping) break;
    }
    auto key = [](const GuideOrder& o) {
        return std::make_tuple(o.slots, o.breaks[0] + o.breaks[1], o.span, o.order[0], o.order[1], o.flipped[0], o.flipped[1]);
    };
    std::sort(out.begin(), out.end(), [&](const GuideOrder& a, const GuideOrder& b) { return key(a) < key(b); });
    if (out.size() > limit) out.resize(limit);
    return out;
}

}  // namespace agmat
