#include <doctest/doctest.h>

#include <functional>

#include "emit.hpp"
#include "support.hpp"

using namespace agmat;

namespace {

const std::vector<std::vector<std::string>> buffer_stages = {{"MN1", "MP1"}, {"MN2", "MP2"}};
const std::vector<std::vector<std::string>> and2_stages = {{"MN1", "MN2", "MP1", "MP2"}, {"MN3", "MP3"}};

// A request for a test cell of tests/cases, in stages where they are given.
Request staged_request(const std::string& cell, const std::string& netlist, const std::vector<std::vector<std::string>>& stages) {
    auto j = nlohmann::json::parse(read_text("tests/cases/engine/inv.json"));
    j["cell"] = cell;
    j["netlist"] = netlist;
    j["sizing"]["stack"] = 1.2;
    j["optimise_rlimit"] = 1000000;  // the widths do not depend on it
    if (!stages.empty()) {
        j["stages"] = stages;
        j["stage_rlimit"] = 200000000;
        j["top_rlimit"] = 50000000;
        j["stage_checks"] = 400;
    }
    return Request::from_json(j, cell + ".json");
}

// TRUNK3_STAGED in its three stages, with Metal2 across every diffusion track and these trunks
Request trunk3(const std::vector<TrunkNet>& trunks) {
    Request r = staged_request("TRUNK3_STAGED", "tests/cases/staged/TRUNK3_STAGED.spice", {{"MN1", "MN2", "MP1", "MP2"}, {"MN3", "MP3"}, {"MN4", "MN5", "MP4", "MP5"}});
    r.metal2_across = {1, 2, 3, 7, 8, 9, 10};
    r.trunks = trunks;
    return r;
}

Request buffer(bool staged) {
    return staged_request("BUF_STAGED", "tests/cases/staged/BUF_STAGED.spice", staged ? buffer_stages : std::vector<std::vector<std::string>>{});
}

// A stage oracle whose verdicts a test writes, counting its calls.
struct Scripted : StageOracle {
    std::function<StageVerdict(const StageKey&, const StageChoice&)> verdict;
    int calls = 0;
    StageVerdict check(const StageKey& key, const StageChoice& choice) override {
        ++calls;
        return verdict(key, choice);
    }
};

StageVerdict verdict_of(StageVerdict::Outcome outcome, std::vector<ChoiceAtom> core = {}) {
    StageVerdict v;
    v.outcome = outcome;
    v.core = std::move(core);
    return v;
}
StageVerdict found() { return verdict_of(StageVerdict::Found); }
StageVerdict exhausted() { return verdict_of(StageVerdict::Exhausted); }
StageVerdict refuted(std::vector<ChoiceAtom> core = {}) { return verdict_of(StageVerdict::Refuted, std::move(core)); }

const SeamCrossing* crossing_of(const StageChoice& c, const std::string& net) {
    for (const auto& x : c.crossings)
        if (x.net == net) return &x;
    return nullptr;
}

// Every choice a stage's frame admits, as the top level would give it: a track for each crossing
// net at each side and no two on one track, a ring contact where its track is free, and any of
// its shared pins.
std::vector<StageChoice> choices_of(const StageFrame& f, int ring_track) {
    std::vector<StageChoice> out(1);
    for (int side = 0; side < 2; ++side) {
        if (!f.seam[side]) continue;
        for (const auto& net : f.crossing[side]) {
            std::vector<StageChoice> next;
            for (const auto& c : out)
                for (int track : f.tracks) {
                    bool used = false;
                    for (const auto& x : c.crossings) used |= x.side == side && x.track == track;
                    if (used) continue;
                    StageChoice d = c;
                    d.crossings.push_back({side, track, net});
                    next.push_back(d);
                }
            out = next;
        }
        for (size_t i = 0, n = out.size(); i < n; ++i) {
            bool free = true;
            for (const auto& x : out[i].crossings) free &= !(x.side == side && x.track == ring_track);
            if (!free) continue;
            StageChoice d = out[i];
            d.ring[side] = true;
            out.push_back(d);
        }
    }
    for (const auto& p : f.optional_pins)
        for (size_t i = 0, n = out.size(); i < n; ++i) {
            StageChoice d = out[i];
            d.pins.push_back(p);
            out.push_back(d);
        }
    return out;
}

StageChoice left_of(const StageChoice& c) {
    StageChoice out;
    for (const auto& x : c.crossings)
        if (x.side == 0) out.crossings.push_back(x);
    out.ring[0] = c.ring[0];
    out.ring[1] = c.ring[1];
    return out;
}

// A scripted oracle that also answers the checks with open parts. Each is worked out from the
// script over every choice of the window that agrees with what the check fixes, so a refutation
// there holds for every such choice and a layout found takes a choice the script finds.
struct Hooked : StageOracle {
    const StagedCell& staged;
    int ring_track;
    std::function<StageVerdict(const StageKey&, const StageChoice&)> verdict;
    // The choice a layout found takes among those the script finds; the first where unset
    std::function<StageChoice(const StageKey&, const StageChoice&, const std::vector<StageChoice>&)> pick;
    bool both = true;  // false leaves open_both to the default
    std::map<StageKey, int> calls, exact;
    int both_calls = 0;
    std::map<StageKey, StageVerdict> windows;
    std::vector<std::pair<StageChoice, StageChoice>> right_taken;  // what open_right was asked and took

    Hooked(const StagedCell& s, int ring) : staged(s), ring_track(ring) {}

    StageVerdict check(const StageKey& key, const StageChoice& choice) override {
        ++calls[key];
        ++exact[key];
        return verdict(key, choice);
    }

    std::optional<StageVerdict> under_any(const StageKey& key) override {
        ++calls[key];
        StageVerdict v = over(key, StageChoice{}, [](const StageChoice&) { return true; }, {});
        v.taken.reset();
        v.layout = false;
        windows[key] = v;
        return v;
    }

    // As the engine's, the rings stay fixed as well, and a refutation names them.
    std::optional<StageVerdict> open_right(const StageKey& key, const StageChoice& choice) override {
        ++calls[key];
        StageChoice left = left_of(choice);
        std::vector<ChoiceAtom> core = rings(key, choice);
        for (const auto& x : left.crossings) core.push_back({ChoiceAtom::Cross, 0, x.track, x.net, true});
        StageVerdict v = over(key, choice, [&](const StageChoice& c) { return choice_key(left_of(c)) == choice_key(left); }, core);
        if (v.taken) right_taken.push_back({choice, *v.taken});
        return v;
    }

    std::optional<StageVerdict> open_both(const StageKey& key, const StageChoice& choice) override {
        if (!both) return std::nullopt;
        ++calls[key];
        ++both_calls;
        auto same_rings = [&](const StageChoice& c) { return c.ring[0] == choice.ring[0] && c.ring[1] == choice.ring[1]; };
        return over(key, choice, same_rings, rings(key, choice));
    }

    std::vector<ChoiceAtom> rings(const StageKey& key, const StageChoice& choice) const {
        std::vector<ChoiceAtom> out;
        for (int side = 0; side < 2; ++side)
            if (staged.frames[key.stage].seam[side]) out.push_back({ChoiceAtom::Ring, side, 0, "", choice.ring[side]});
        return out;
    }

    StageVerdict over(const StageKey& key, const StageChoice& asked, const std::function<bool(const StageChoice&)>& keeps,
                      std::vector<ChoiceAtom> core) {
        std::vector<StageChoice> found_here;
        bool all_refuted = true;
        for (const auto& c : choices_of(staged.frames[key.stage], ring_track)) {
            if (!keeps(c)) continue;
            StageVerdict v = verdict(key, c);
            all_refuted &= v.outcome == StageVerdict::Refuted;
            if (v.outcome == StageVerdict::Found) found_here.push_back(c);
        }
        if (all_refuted) return refuted(std::move(core));
        if (found_here.empty()) return exhausted();
        StageVerdict v = found();
        v.taken = pick ? pick(key, asked, found_here) : found_here.front();
        v.layout = true;
        return v;
    }
};

// Every assignment the top level excludes at this width has a stage that the script refutes.
int check_excluded(TopLevel& top, int sites, const std::function<StageVerdict(const StageKey&, const StageChoice&)>& truth) {
    int excluded = 0;
    for (const auto& [a, in_space] : top.all_assignments(sites)) {
        if (in_space) continue;
        ++excluded;
        bool some_refuted = false;
        for (size_t k = 0; k < a.keys.size(); ++k) some_refuted |= truth(a.keys[k], a.choices[k]).outcome == StageVerdict::Refuted;
        CHECK(some_refuted);
    }
    return excluded;
}

}  // namespace

TEST_CASE("stages that leave a device out, name one twice or name no device of the cell are refused") {
    Inputs in = prepare(buffer(false));
    CHECK(failure([&] { split_stages(in.cell, {{"MN1", "MP1"}, {"MN2"}}, in.tmpl); }) == "MP2 lies in no stage");
    CHECK(failure([&] { split_stages(in.cell, {{"MN1", "MP1", "MN2"}, {"MN2", "MP2"}}, in.tmpl); }) == "MN2 lies in stage 1 and in stage 2");
    CHECK(failure([&] { split_stages(in.cell, {{"MN1", "MP1"}, {"MN2", "MP9"}}, in.tmpl); }) ==
          "stage 2 names MP9, which is no device of BUF_STAGED");
    CHECK(failure([&] { split_stages(in.cell, {{"MN1", "MP1", "MN2", "MP2"}, {}}, in.tmpl); }) == "stage 2 holds no device");
    CHECK(failure([&] { split_stages(in.cell, buffer_stages, in.tmpl); }).empty());
}

TEST_CASE("a stage holds at most 8 fingers after sizing, and a larger cell with no stages is refused") {
    // DFFR_X1 has 24 devices of one finger each, and the request here lists no stages.
    Request r = cell_request("DFFR_X1");
    Inputs in = prepare(r);
    REQUIRE(in.cell.transistors.size() == 24);
    std::vector<std::string> names;
    for (const auto& t : in.cell.transistors) names.push_back(t.device);
    auto split = [&](std::vector<size_t> sizes) {
        std::vector<std::vector<std::string>> stages;
        size_t at = 0;
        for (size_t n : sizes) {
            stages.push_back({names.begin() + at, names.begin() + at + n});
            at += n;
        }
        return failure([&] { split_stages(in.cell, stages, in.tmpl); });
    };
    CHECK(split({8, 8, 8}).empty());
    CHECK(split({9, 8, 7}) == "stage 1 holds 9 fingers after sizing, over the 8 a stage may hold");
    CHECK(split({2, 8, 5, 9}) == "stage 4 holds 9 fingers after sizing, over the 8 a stage may hold");
    CHECK(failure([&] { solve(r); }) ==
          "DFFR_X1: stages: 24 fingers after sizing, over the 8 that one placement may hold: a larger cell declares its stages");
}

TEST_CASE("a request in stages needs the top level's limits") {
    auto j = nlohmann::json::parse(read_text("tests/cases/engine/inv.json"));
    j["stages"] = {{"MN"}, {"MP"}};
    const std::string needs = "r.json: a cell in stages needs stage_rlimit, top_rlimit and stage_checks, all positive counts";
    CHECK(failure([&] { Request::from_json(j, "r.json"); }) == needs);
    j["stage_rlimit"] = 1000;
    j["top_rlimit"] = 1000;
    j["stage_checks"] = 0;
    CHECK(failure([&] { Request::from_json(j, "r.json"); }) == needs);
    j["stage_checks"] = 1;
    CHECK(failure([&] { Request::from_json(j, "r.json"); }).empty());
    j["stage_rlimit"] = 0;
    CHECK(failure([&] { Request::from_json(j, "r.json"); }) == needs);
}

TEST_CASE("the seams of a chain carry the nets between its stages, and each pin lies in the stage of its terminals") {
    Request r = staged_request("CHAIN6_STAGED", "tests/cases/staged/CHAIN6_STAGED.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}, {"MN3", "MP3"}, {"MN4", "MP4"}, {"MN5", "MP5"}, {"MN6", "MP6"}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    REQUIRE(s.crossing.size() == 5);
    CHECK(s.crossing[0] == std::vector<std::string>{"n1"});
    CHECK(s.crossing[1] == std::vector<std::string>{"n2"});
    CHECK(s.crossing[2] == std::vector<std::string>{"n3"});
    CHECK(s.crossing[4] == std::vector<std::string>{"n5"});
    CHECK(s.pin_stages.at("A") == std::vector<int>{0});
    CHECK(s.pin_stages.at("X") == std::vector<int>{5});
    CHECK(s.frames[0].seam[0] == false);
    CHECK(s.frames[0].seam[1] == true);
    CHECK(s.frames[5].seam[1] == false);
    CHECK(s.cells[1].seam_nets == std::vector<std::string>{"n1", "n2"});
    CHECK(s.cells[1].ports == std::vector<std::string>{"VDD", "VSS"});
}

TEST_CASE("the buffer and the AND2 in two stages are never narrower than flat, and each passes the self-check") {
    // Solving draws the cell and runs the engine's own checks (self-check, pin landings, LU.d1),
    // and any fault there would throw.
    struct Case {
        std::string cell, netlist;
        std::vector<std::vector<std::string>> stages;
        int flat, staged;
    };
    // The buffer flat shares its VSS and VDD diffusions between the two inverters in 5 slots (6
    // sites). In stages, each inverter needs its own 3 slots and the seam an empty one, 7 slots and
    // 7 sites: one site more. The AND2 flat fits 7 slots (7 sites); in stages the NAND2 needs 5, the
    // inverter 3 and the seam 1, 9 slots and 9 sites: two sites more.
    for (const Case& c : {Case{"BUF_STAGED", "tests/cases/staged/BUF_STAGED.spice", buffer_stages, 6, 7},
                          Case{"AND2_STAGED", "tests/cases/staged/AND2_STAGED.spice", and2_stages, 7, 9}}) {
        CAPTURE(c.cell);
        nlohmann::json flat = solve(staged_request(c.cell, c.netlist, {}));
        nlohmann::json staged = solve(staged_request(c.cell, c.netlist, c.stages));
        CHECK(flat["sites"] == c.flat);
        CHECK(staged["sites"] == c.staged);
        CHECK(staged["sites"].get<int>() >= flat["sites"].get<int>());
        CHECK(staged["summary"]["space"] == "staged");
        CHECK(staged["summary"]["proved_minimal"] == true);
        CHECK(staged["summary"]["lower_bound"]["cell"]["sites"] == flat["summary"]["lower_bound"]["sites"]);
        CHECK(staged["summary"]["lower_bound"]["staged"]["sites"] == c.staged);
        for (const auto& st : staged["summary"]["stages"]) CHECK(st["rlimit"].get<std::uint64_t>() > 0);
    }
}

TEST_CASE("a stage refuted under one seam assignment is found under another, and its core names the crossing it needed (S1)") {
    // The buffer's second inverter at 3 slots: Y enters on the track of its first slot's diffusion
    // contact (track 2, over the NMOS) or on the ring's track 5, which is free at that slot.
    Request r = buffer(true);
    Inputs in = prepare(r);
    int origin = 4;
    Coord edge = in.tmpl.width(in.tmpl.sites_for(origin + 4)) - in.tmpl.slot_x(origin + 3);
    StageKey key{1, 3, 0, edge};
    StageChoice low, ring;
    low.crossings = {{0, 2, "Y"}};
    ring.crossings = {{0, 5, "Y"}};
    StageChoice low_with_contact = low;
    low_with_contact.ring[0] = true;
    StageRun run = run_stage(r, key, {low, low_with_contact, ring}, origin);
    REQUIRE(run.verdicts.size() == 3);
    CHECK(run.verdicts[0].outcome == StageVerdict::Refuted);
    REQUIRE(run.verdicts[0].core.size() == 1);
    const ChoiceAtom& a = run.verdicts[0].core[0];
    CHECK(a.type == ChoiceAtom::Cross);
    CHECK(a.side == 0);
    CHECK(a.track == 2);
    CHECK(a.net == "Y");
    // Every choice that holds the core is refuted too: here one with a ring contact as well.
    CHECK(run.verdicts[1].outcome == StageVerdict::Refuted);
    CHECK(run.verdicts[2].outcome == StageVerdict::Found);
    CHECK(run.layout.has_value());
}

TEST_CASE("a stage found at each of the four phases lands its vias and pins on the cell's real Metal2 columns (S2)") {
    Request r = buffer(true);
    Inputs in = prepare(r);
    const Template& t = in.tmpl;
    StageChoice choice;
    choice.crossings = {{0, 5, "Y"}};
    for (int phase = 0; phase < 4; ++phase) {
        CAPTURE(phase);
        int origin = 4 + phase;
        Coord edge = t.width(t.sites_for(origin + 4)) - t.slot_x(origin + 3);
        StageRun run = run_stage(r, {1, 3, phase, edge}, {choice}, origin);
        REQUIRE(run.verdicts.back().outcome == StageVerdict::Found);
        REQUIRE(run.layout.has_value());
        const Layout& l = *run.layout;
        int landings = 0, vias = 0;
        for (size_t e = 0; e < l.graph.elements.size(); ++e) {
            const Element& x = l.graph.elements[e];
            if (l.element_net[e] < 0 || (x.kind != Kind::Access && x.kind != Kind::Via)) continue;
            Coord cx = centre_x(x);
            CHECK(cx == t.metal2_x(x.column));
            CHECK((cx - t.metal2_offset) % t.site_width == 0);
            (x.kind == Kind::Access ? landings : vias) += 1;
            if (x.kind == Kind::Access) CHECK(l.nets[l.element_net[e]] == "X");
        }
        CHECK(landings >= 1);
        // The stage's slots lie at its origin on the cell's grid.
        for (const auto& x : l.graph.elements)
            if (x.kind == Kind::Seam) CHECK(x.slot == origin);
    }
}

TEST_CASE("a staged cell wider than 7.32 um takes a ring contact at a seam and meets LU.d1 (S3)") {
    Request r = staged_request("CHAIN6_STAGED", "tests/cases/staged/CHAIN6_STAGED.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}, {"MN3", "MP3"}, {"MN4", "MP4"}, {"MN5", "MP5"}, {"MN6", "MP6"}});
    nlohmann::json out = solve(r);
    // Without a contact on the strip its middle would lie more than 6 um from the tap contacts.
    CHECK(out["summary"]["width_um"].get<double>() > 7.32);
    const auto& rings = out["summary"]["ring_contacts_um"];
    REQUIRE(rings.size() >= 1);
    // Every run of the ring's top strip between contact places, the sides among them, is at most 4.8 um.
    std::vector<double> places = {0};
    for (const auto& x : rings) places.push_back(x.get<double>());
    places.push_back(out["summary"]["width_um"].get<double>());
    std::sort(places.begin(), places.end());
    for (size_t i = 1; i < places.size(); ++i) CHECK(places[i] - places[i - 1] <= 4.8 + 1e-9);
    // The drawing holds a contact on the ring's strip at each place.
    int on_ring = 0;
    for (const auto& s : out["shapes"])
        if (s["layer"] == "Cont" && s["rect"][1].get<int>() >= 1950 && s["rect"][3].get<int>() <= 2250) ++on_ring;
    CHECK(on_ring == static_cast<int>(rings.size()));
}

TEST_CASE("the engine's LU.d1 check passes the ring's top strip just within reach of the tap contacts and fails it just beyond") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    auto faults_at = [&](int sites, std::vector<Coord> ring_contacts) {
        Drawing d;
        d.width = t.width(sites);
        d.height = t.height;
        draw_template(d, t, true);
        for (Coord x : ring_contacts)
            d.shapes.push_back({Layer::Cont, centred(x, t.track_y(t.ring_track), t.contact_half, t.contact_half), "VSS"});
        return tie_faults(d, t, rules);
    };
    // Through a side: 2.10 um up the side and 0.24 um to the first tap contact, so the middle of the
    // strip is in reach up to 7.32 um. 15 sites are 7.20 um, 16 sites 7.68 um.
    CHECK(faults_at(15, {}).empty());
    auto beyond = faults_at(16, {});
    REQUIRE(beyond.size() == 1);
    CHECK(beyond[0] == "LU.d1: the ring's top strip at x = 3.84 lies 6.18 um from its nearest contact, over 6");
    CHECK(faults_at(16, {t.width(16) / 2}).empty());
    // Contacts on the strip alone, 12 um apart, leave its middle 6 um away; 12.02 um leaves 6.01.
    CHECK(faults_at(40, {t.width(40) / 2 - 6000, t.width(40) / 2 + 6000, 240, t.width(40) - 240}).empty());
    CHECK(faults_at(40, {t.width(40) / 2 - 6010, t.width(40) / 2 + 6010, 240, t.width(40) - 240}).size() == 1);
    // A drawing with no contact at all cannot be judged in reach.
    Drawing empty;
    empty.width = t.width(4);
    empty.height = t.height;
    CHECK(tie_faults(empty, t, rules) == std::vector<std::string>{"LU.d1: the ring's top strip has no contact within reach"});
}

TEST_CASE("an exhausted stage under a losing assignment leaves the build to the assignment that is found (S4)") {
    Request r = staged_request("TWO_INVERTERS", "tests/cases/engine/two_inverters.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    REQUIRE(s.crossing[0].empty());
    // At 7 sites the only assignment is 3 + 1 + 3 slots; at 8 sites 4 + 3 and 3 + 4. The second stage
    // at 3 slots is refuted at 7 sites, and at 8 sites the first stage at 4 slots is exhausted.
    Scripted oracle;
    oracle.verdict = [](const StageKey& k, const StageChoice&) {
        if (k.stage == 1 && k.slots == 3) return refuted();
        if (k.stage == 0 && k.slots == 4) return exhausted();
        return found();
    };
    TopLevel top(s, in.tmpl, {3, 3}, {50000000, 100, 0});
    StagedSearch search = search_widths(top, oracle, "TWO_INVERTERS", 7, 9);
    REQUIRE(search.widths.size() == 2);
    CHECK(search.widths[0].outcome == "refuted");
    CHECK(search.widths[1].outcome == "found");
    REQUIRE(search.found.has_value());
    CHECK(search.found->keys[0].slots == 3);
    CHECK(search.found->keys[1].slots == 4);
    // The exhausted assignment is open at the width found, which does not fail the build.
    CHECK(search.widths[1].open.size() <= 1);
}

TEST_CASE("an exhausted stage under the only assignment of a narrower width fails the build, naming the stage and assignment (S4)") {
    Request r = staged_request("TWO_INVERTERS", "tests/cases/engine/two_inverters.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    Scripted oracle;
    oracle.verdict = [](const StageKey& k, const StageChoice&) { return k.stage == 0 && k.slots == 3 ? exhausted() : found(); };
    TopLevel top(s, in.tmpl, {3, 3}, {50000000, 100, 0});
    CHECK(failure([&] { search_widths(top, oracle, "TWO_INVERTERS", 7, 9); }) ==
          "TWO_INVERTERS: width 7 sites: stage 1 at 3 slots, phase 0, under no seam: exhausted, neither found nor refuted, under a narrower "
          "total than the 8 sites found");
    // With nothing found at all, the open width is named as well.
    Scripted stuck;
    stuck.verdict = [](const StageKey&, const StageChoice&) { return exhausted(); };
    TopLevel again(s, in.tmpl, {3, 3}, {50000000, 100, 0});
    CHECK(failure([&] { search_widths(again, stuck, "TWO_INVERTERS", 7, 7); }) ==
          "TWO_INVERTERS: width 7 sites: stage 1 at 3 slots, phase 0, under no seam: exhausted, neither found nor refuted");
    // A top level over its count of stage checks is exhausted, never a refutation.
    Scripted refuting;
    refuting.verdict = [](const StageKey&, const StageChoice&) { return refuted(); };
    TopLevel capped(s, in.tmpl, {3, 3}, {50000000, 1, 0});
    CHECK(failure([&] { search_widths(capped, refuting, "TWO_INVERTERS", 8, 8); }).find("TWO_INVERTERS: width 8 sites: the top level exhausted") == 0);
}

TEST_CASE("every assignment the top level excludes at a width has a stage that is refuted under it") {
    // The buffer in two stages, with verdicts that depend on Y's track and the stages' widths: the
    // first stage is refuted at 4 slots (a core of its window alone), the second is refuted unless Y
    // crosses on track 5 (a core of that crossing), and the rest is found.
    Request r = buffer(true);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    auto truth = [](const StageKey& k, const StageChoice& c) {
        const SeamCrossing* y = crossing_of(c, "Y");
        REQUIRE(y != nullptr);
        if (k.stage == 0 && k.slots == 4) return refuted();
        if (k.stage == 1 && y->track != 5) return refuted({{ChoiceAtom::Cross, 0, y->track, "Y", true}});
        return found();
    };
    Scripted oracle;
    oracle.verdict = truth;
    TopLevel top(s, in.tmpl, {3, 3}, {50000000, 400, 0});
    // At 8 sites the stages take 4 + 3 or 3 + 4 slots, at 9 sites 3 to 6 each; what was refuted at 8
    // sites holds at 9 where the window is the same.
    for (int sites : {8, 9}) {
        CAPTURE(sites);
        std::optional<Assignment> found_here;
        StagedWidth w = top.settle(sites, oracle, found_here);
        CHECK(w.outcome == "found");
        REQUIRE(found_here.has_value());
        for (size_t k = 0; k < found_here->keys.size(); ++k) CHECK(truth(found_here->keys[k], found_here->choices[k]).outcome == StageVerdict::Found);
        int excluded = 0, admitted = 0;
        for (const auto& [a, in_space] : top.all_assignments(sites)) {
            if (in_space) {
                ++admitted;
                continue;
            }
            ++excluded;
            bool some_refuted = false;
            for (size_t k = 0; k < a.keys.size(); ++k) some_refuted |= truth(a.keys[k], a.choices[k]).outcome == StageVerdict::Refuted;
            CHECK(some_refuted);
        }
        CHECK(excluded > 0);
        CHECK(admitted > 0);
    }
}

TEST_CASE("with the checks of open parts, every assignment the top level excludes has a stage the script refutes, and the width found is the same") {
    // The buffer in two stages. The first stage is refuted at 4 slots and with Y on track 1 (a core
    // of that crossing), the second at 3 slots and unless Y crosses on track 1 or 5. At 7 sites
    // (3 + 3 slots) every assignment is refuted, and at 8 sites 3 + 4 slots with Y on track 5 is found.
    Request r = buffer(true);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    auto truth = [](const StageKey& k, const StageChoice& c) {
        const SeamCrossing* y = crossing_of(c, "Y");
        REQUIRE(y != nullptr);
        if (k.stage == 0 && k.slots == 4) return refuted();
        if (k.stage == 0 && y->track == 1) return refuted({{ChoiceAtom::Cross, 1, 1, "Y", true}});
        if (k.stage == 1 && k.slots == 3) return refuted();
        if (k.stage == 1 && y->track != 1 && y->track != 5) return refuted({{ChoiceAtom::Cross, 0, y->track, "Y", true}});
        return found();
    };
    Scripted plain;
    plain.verdict = truth;
    Hooked hooked(s, in.tmpl.ring_track);
    hooked.verdict = truth;
    TopLevel without(s, in.tmpl, {3, 3}, {50000000, 400, 0});
    TopLevel with(s, in.tmpl, {3, 3}, {50000000, 400, 0});
    StagedSearch expected = search_widths(without, plain, "BUF_STAGED", 7, 10);
    StagedSearch search = search_widths(with, hooked, "BUF_STAGED", 7, 10);
    REQUIRE(search.found.has_value());
    CHECK(search.widths.back().sites == expected.widths.back().sites);
    CHECK(search.widths.back().sites == 8);
    for (size_t k = 0; k < search.found->keys.size(); ++k)
        CHECK(truth(search.found->keys[k], search.found->choices[k]).outcome == StageVerdict::Found);
    for (const auto& w : search.widths) {
        CAPTURE(w.sites);
        CHECK(check_excluded(with, w.sites, truth) > 0);
    }
    CHECK(!hooked.windows.empty());
    CHECK(!hooked.right_taken.empty());
    CHECK(hooked.both_calls > 0);
}

TEST_CASE("a window that under_any refutes costs one check, and no exact check is asked there") {
    // The buffer's second stage is refuted at 3 slots under every choice, and the rest is found. At 7
    // sites only 3 + 3 slots fit, and at 8 sites 3 + 4 slots are found.
    Request r = buffer(true);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    Hooked hooked(s, in.tmpl.ring_track);
    hooked.verdict = [](const StageKey& k, const StageChoice&) { return k.stage == 1 && k.slots == 3 ? refuted() : found(); };
    TopLevel top(s, in.tmpl, {3, 3}, {50000000, 400, 0});
    StagedSearch search = search_widths(top, hooked, "BUF_STAGED", 7, 9);
    REQUIRE(search.widths.size() == 2);
    CHECK(search.widths[0].outcome == "refuted");
    CHECK(search.widths[1].outcome == "found");
    REQUIRE(search.found.has_value());
    CHECK(search.found->keys[1].slots == 4);
    // At 7 sites: the first stage with its right side open, and the second stage's window
    CHECK(search.widths[0].stage_checks == 2);
    int refuted_windows = 0;
    for (const auto& [key, v] : hooked.windows) {
        if (v.outcome != StageVerdict::Refuted) continue;
        ++refuted_windows;
        CHECK(key.stage == 1);
        CHECK(key.slots == 3);
        CHECK(hooked.calls[key] == 1);
        CHECK(hooked.exact[key] == 0);
    }
    CHECK(refuted_windows >= 1);
}

TEST_CASE("a stage that open_right finds under another right side than the master gave ends the search at what it took, with no exact check") {
    // Everything is found. With its right side open, the first stage takes Y on another track than
    // the master's first assignment gave it.
    Request r = buffer(true);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    Hooked hooked(s, in.tmpl.ring_track);
    hooked.verdict = [](const StageKey&, const StageChoice&) { return found(); };
    hooked.pick = [](const StageKey& key, const StageChoice& asked, const std::vector<StageChoice>& found_here) {
        if (key.stage == 0)
            for (const auto& c : found_here)
                if (crossing_of(c, "Y")->track != crossing_of(asked, "Y")->track) return c;
        return found_here.front();
    };
    TopLevel top(s, in.tmpl, {3, 3}, {50000000, 400, 0});
    std::optional<Assignment> a;
    StagedWidth w = top.settle(7, hooked, a);
    CHECK(w.outcome == "found");
    REQUIRE(a.has_value());
    REQUIRE(!hooked.right_taken.empty());
    const auto& [asked, taken] = hooked.right_taken.front();
    CHECK(crossing_of(asked, "Y")->track != crossing_of(taken, "Y")->track);
    CHECK(choice_key(a->choices[0]) == choice_key(taken));
    CHECK(hooked.exact[a->keys[0]] == 0);
    CHECK(w.assignments == 2);
}

TEST_CASE("a hint that a nogood contradicts is dropped, and the search ends with the verdict it has without hints") {
    // With its right side open the first stage takes Y on track 1, the first track found, where the
    // second stage is refuted. open_both is left to the default, so no left hint replaces it. Where
    // the second stage is found with Y on track 5 the buffer is found at 7 sites; where it is
    // refuted on every track, 7 sites are refuted.
    Request r = buffer(true);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    for (bool on_five : {true, false}) {
        CAPTURE(on_five);
        auto truth = [on_five](const StageKey& k, const StageChoice& c) {
            const SeamCrossing* y = crossing_of(c, "Y");
            REQUIRE(y != nullptr);
            if (k.stage == 1 && (!on_five || y->track != 5)) return refuted({{ChoiceAtom::Cross, 0, y->track, "Y", true}});
            return found();
        };
        Scripted plain;
        plain.verdict = truth;
        Hooked hooked(s, in.tmpl.ring_track);
        hooked.verdict = truth;
        hooked.both = false;
        TopLevel without(s, in.tmpl, {3, 3}, {50000000, 400, 0});
        TopLevel with(s, in.tmpl, {3, 3}, {50000000, 400, 0});
        std::optional<Assignment> expected, a;
        StagedWidth plain_width = without.settle(7, plain, expected);
        StagedWidth w = with.settle(7, hooked, a);
        CHECK(w.outcome == plain_width.outcome);
        CHECK(w.outcome == (on_five ? "found" : "refuted"));
        REQUIRE(!hooked.right_taken.empty());
        CHECK(crossing_of(hooked.right_taken.front().second, "Y")->track == 1);
        if (on_five) {
            REQUIRE(a.has_value());
            CHECK(crossing_of(a->choices[0], "Y")->track == 5);
        }
        check_excluded(with, 7, truth);
    }
}

TEST_CASE("the buffer's first stage with its right side open is found, and found again under the assignment it took") {
    Request r = buffer(true);
    StageKey key{0, 3, 0, 0};
    StageChoice open;
    open.open[1] = open.open_pins = true;
    StageRun run = run_stage(r, key, {open}, 0);
    REQUIRE(run.verdicts.size() == 1);
    const StageVerdict& v = run.verdicts[0];
    REQUIRE(v.outcome == StageVerdict::Found);
    REQUIRE(v.taken.has_value());
    CHECK(v.layout);
    const StageChoice& taken = *v.taken;
    CHECK(!taken.open[1]);
    CHECK(!taken.open_pins);
    REQUIRE(taken.crossings.size() == 1);
    CHECK(taken.crossings[0].side == 1);
    CHECK(taken.crossings[0].net == "Y");
    StageRun again = run_stage(r, key, {taken}, 0);
    CHECK(again.verdicts[0].outcome == StageVerdict::Found);
    CHECK(again.layout.has_value());
}

TEST_CASE("a stage with both sides open is no layout where a net passes through it, and is one where none does") {
    // In THROUGH3_STAGED n1 runs from the first stage to the third, past the middle stage's devices,
    // and that stage is refuted at 3 and 4 slots with n1 left open. In CHAIN6_STAGED the second
    // stage takes n1 in and gives n2 out.
    Request through = staged_request("THROUGH3_STAGED", "tests/cases/staged/THROUGH3_STAGED.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}, {"MN3", "MP3"}});
    Inputs in = prepare(through);
    StagedCell s = split_stages(in.cell, through.stages, in.tmpl);
    REQUIRE(s.crossing[0] == std::vector<std::string>{"n1"});
    REQUIRE(s.crossing[1] == std::vector<std::string>{"n1"});
    StageChoice open;
    open.open[0] = open.open[1] = open.open_pins = true;
    StageRun passing = run_stage(through, {1, 5, 0, 0}, {open}, 4);
    REQUIRE(passing.verdicts[0].outcome == StageVerdict::Found);
    CHECK(passing.verdicts[0].taken.has_value());
    CHECK(passing.verdicts[0].layout == false);

    Request chain = staged_request("CHAIN6_STAGED", "tests/cases/staged/CHAIN6_STAGED.spice", {{"MN1", "MP1"}, {"MN2", "MP2"}, {"MN3", "MP3"}, {"MN4", "MP4"}, {"MN5", "MP5"}, {"MN6", "MP6"}});
    StageKey key{1, 3, 0, 0};
    StageRun middle = run_stage(chain, key, {open}, 4);
    REQUIRE(middle.verdicts[0].outcome == StageVerdict::Found);
    REQUIRE(middle.verdicts[0].taken.has_value());
    CHECK(middle.verdicts[0].layout == true);
    StageRun again = run_stage(chain, key, {*middle.verdicts[0].taken}, 4);
    CHECK(again.verdicts[0].outcome == StageVerdict::Found);
}

TEST_CASE("the top level finds a width under the trunk track where every stage is found, and each exclusion has a refuted stage (R2)") {
    // TRUNK3_STAGED with S and n1 on trunks, so that no net crosses a seam on Metal1: the first
    // stage is refuted at 4 slots, and under S's trunk on track 1 or 9 with a core of that trunk
    // alone; the rest is found.
    Request r = trunk3({{"S", {1, 9, 10}}, {"n1", {1, 9, 10}}});
    Inputs in = prepare(r);
    auto truth = [](const StageKey& k, const StageChoice& c) {
        const TrunkTrack* s = nullptr;
        for (const auto& x : c.trunks)
            if (x.net == "S") s = &x;
        REQUIRE(s != nullptr);
        if (k.stage == 0 && k.slots == 4) return refuted();
        if (k.stage == 0 && s->track != 10) return refuted({{ChoiceAtom::Trunk, 0, s->track, "S", true}});
        return found();
    };
    Scripted oracle;
    oracle.verdict = truth;
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    TopLevel top(s, in.tmpl, {4, 3, 4}, {50000000, 400, 0});
    int first = in.tmpl.sites_for(top.least_slots());
    StagedSearch search = search_widths(top, oracle, "TRUNK3_STAGED", first, first + 2);
    REQUIRE(search.found.has_value());
    CHECK(search.widths.back().sites == first);
    CHECK(search.found->trunks == std::vector<TrunkTrack>{{"S", 10}, {"n1", 1}});
    for (size_t k = 0; k < search.found->keys.size(); ++k) {
        CHECK(truth(search.found->keys[k], search.found->choices[k]).outcome == StageVerdict::Found);
        // Every stage holds each trunk on the one track the top level chose.
        CHECK(search.found->choices[k].trunks == search.found->trunks);
    }
    check_excluded(top, first, truth);
    // With S's trunk on track 1 or 9 only, the same width is refuted, each of its assignments by a
    // refuted stage.
    r.trunks = {{"S", {1, 9}}, {"n1", {1, 9, 10}}};
    StagedCell low = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    TopLevel without(low, in.tmpl, {4, 3, 4}, {50000000, 400, 0});
    std::optional<Assignment> none;
    CHECK(without.settle(first, oracle, none).outcome == "refuted");
    CHECK(check_excluded(without, first, truth) > 0);
}

TEST_CASE("the top level offers two trunks only on tracks that leave a column between the bands") {
    Request r = trunk3({{"S", {1, 9, 10}}, {"n1", {1, 9, 10}}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    CHECK(s.crossing[0].empty());
    CHECK(s.crossing[1].empty());
    TopLevel top(s, in.tmpl, {4, 3, 4}, {50000000, 400, 0});
    std::set<std::pair<int, int>> pairs;
    for (const auto& [a, admitted] : top.all_assignments(in.tmpl.sites_for(top.least_slots()))) {
        REQUIRE(a.trunks.size() == 2);
        CHECK(trunks_leave_column({a.trunks[0].track, a.trunks[1].track}, in.tmpl));
        pairs.insert({a.trunks[0].track, a.trunks[1].track});
    }
    CHECK(pairs == std::set<std::pair<int, int>>{{1, 9}, {1, 10}, {9, 1}, {10, 1}});
}

namespace {

// CAP8_STAGED in its two stages, with Metal2 across every diffusion track as it is drawn
Request cap8() {
    Request r = staged_request("CAP8_STAGED", "tests/cases/staged/CAP8_STAGED.spice",
                               {{"MN1", "MN2", "MP1", "MP2", "MN3", "MN4", "MP3", "MP4"}, {"MN5", "MN6", "MP5", "MP6"}});
    r.metal2_across = {1, 2, 3, 7, 8, 9, 10};
    return r;
}

std::string outcome_name(const StageVerdict& v) {
    return v.outcome == StageVerdict::Found ? "found" : v.outcome == StageVerdict::Refuted ? "refuted" : "exhausted";
}

}  // namespace

TEST_CASE("the cap: a stage of 8 fingers with its seam terminals open is found at its bound, and found again under what it took") {
    // The two input NAND2s of CAP8_STAGED, 8 fingers, with Y1 and Y2 leaving at the right seam and
    // four pins of their own, asked as the top level asks a stage first: its right side open.
    Request r = cap8();
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    REQUIRE(s.members[0].size() == 8);
    REQUIRE(s.crossing[0] == std::vector<std::string>{"Y1", "Y2"});
    int least = lower_bound(s.cells[0], in.tmpl).slots;
    StageChoice open;
    open.open[1] = open.open_pins = true;
    EngineOracle oracle(in, s, r);
    StageKey key{0, least, 0, 0};
    StageVerdict v = oracle.check(key, open);
    MESSAGE("the first stage of CAP8_STAGED at its bound of " << least << " slots, its right side open: " << outcome_name(v) << " in " << v.rlimit
                                                                << " of rlimit");
    REQUIRE(v.outcome == StageVerdict::Found);
    REQUIRE(v.taken.has_value());
    CHECK(v.layout);
    StageVerdict again = oracle.check(key, *v.taken);
    MESSAGE("under what it took, " << choice_key(*v.taken) << ": " << outcome_name(again) << " in " << again.rlimit << " of rlimit");
    CHECK(again.outcome == StageVerdict::Found);
    Budget budget{r.optimise_rlimit, 0};
    Optimised optimised;
    Layout layout = oracle.place(key, *v.taken, 0, budget, optimised);
    CHECK(layout.slots == least + 1);
}

// A listed miss (signoff/pending, library:case:cap8_fixed_tracks): under these two tracks the stage
// is exhausted at its bound.
TEST_CASE("the cap: a stage of 8 fingers under fixed seam tracks is found, and its rlimit is given" * doctest::may_fail()) {
    // The same stage with Y1 and Y2 on tracks 5 and 8, from the staged lower bound up.
    Request r = cap8();
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    int least = lower_bound(s.cells[0], in.tmpl).slots;
    StageChoice choice;
    choice.crossings = {{1, 5, "Y1"}, {1, 8, "Y2"}};
    std::optional<int> found_at;
    for (int slots = least; slots <= least + 2 && !found_at; ++slots) {
        StageRun run = run_stage(r, {0, slots, 0, 0}, {choice}, 0);
        const StageVerdict& v = run.verdicts.back();
        MESSAGE("the first stage of CAP8_STAGED at " << slots << " slots under Y1 on 5 and Y2 on 8: " << outcome_name(v) << " in " << v.rlimit
                                                      << " of rlimit");
        REQUIRE(v.outcome != StageVerdict::Exhausted);
        if (v.outcome == StageVerdict::Found) found_at = slots;
    }
    CHECK(found_at.has_value());
}

TEST_CASE("a pin whose net has terminals in two stages crosses the seam and lands in one of them") {
    Request r = staged_request("BUF_TAPPED", "tests/cases/engine/buf_tapped.spice", buffer_stages);
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl);
    CHECK(s.pin_stages.at("Y") == std::vector<int>{0, 1});
    CHECK(s.frames[0].optional_pins == std::vector<std::string>{"Y"});
    CHECK(s.frames[1].optional_pins == std::vector<std::string>{"Y"});
    nlohmann::json out = solve(r);
    int here = 0;
    for (const auto& st : out["summary"]["stages"]) here += st["assignment"].get<std::string>().find("pin Y here") != std::string::npos;
    CHECK(here == 1);
    int labels = 0;
    for (const auto& l : out["labels"]) labels += l["text"] == "Y";
    CHECK(labels == 1);
}
