#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>
#include <z3++.h>

namespace agmat {

// Every constraint is guarded by the literal of the rule family that asks for it. Each check assumes
// all of them, so an unsat core names the families it needed.
class Families {
public:
    explicit Families(z3::context& ctx) : ctx_(ctx) {}
    z3::expr literal(const std::string& name);
    z3::expr guard(const std::string& name, const z3::expr& e) { return z3::implies(literal(name), e); }
    z3::expr_vector all() const;
    // The family that a literal stands for, or "" where it stands for none.
    std::string name_of(const z3::expr& literal) const;

private:
    z3::context& ctx_;
    std::map<std::string, z3::expr> literals_;
};

z3::expr any_of(z3::context& ctx, const std::vector<z3::expr>& items);
z3::expr at_most_one(z3::context& ctx, const std::vector<z3::expr>& items);
z3::expr exactly_one(z3::context& ctx, const std::vector<z3::expr>& items);
z3::expr_vector vector_of(z3::context& ctx, const std::vector<z3::expr>& items);

// An rlimit budget, in z3's resource units, shared by the checks of one step.
struct Budget {
    std::uint64_t limit = 0, spent = 0;
    std::uint64_t left() const { return spent >= limit ? 0 : limit - spent; }
};

// Every solver runs with a fixed seed and without relevancy propagation. Without it the same
// engine tests spent about the same rlimit in 30 s instead of 50 s.
z3::params solver_params(z3::context& ctx, unsigned seed);

// z3's SMT core, or its SAT core (logic QF_FD), which keeps assumptions, unsat cores and the rlimit.
// The SAT core has no relevancy to turn off and counts its own resource units.
enum class Backend { Smt, Sat };
const char* backend_name(Backend backend);
Backend backend_from_name(const std::string& name, const std::string& step);
z3::solver new_solver(z3::context& ctx, Backend backend, unsigned seed);

// One check that spends at most what is left of the budget, and at most `cap` where cap is not 0.
// Nothing left is unknown without a check, because an rlimit of 0 means no limit to z3.
z3::check_result check(z3::solver& solver, const z3::expr_vector& assumptions, Budget& budget, std::uint64_t cap = 0);

}  // namespace agmat
