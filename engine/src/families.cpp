#include "families.hpp"

#include <algorithm>
#include <stdexcept>

namespace agmat {

namespace {

std::uint64_t rlimit_count(const z3::stats& stats) {
    for (unsigned i = 0; i < stats.size(); ++i)
        if (stats.key(i) == "rlimit count") return stats.is_uint(i) ? stats.uint_value(i) : static_cast<std::uint64_t>(stats.double_value(i));
    return 0;
}

}  // namespace

z3::expr Families::literal(const std::string& name) {
    auto it = literals_.find(name);
    if (it != literals_.end()) return it->second;
    z3::expr l = ctx_.bool_const(("family " + name).c_str());
    literals_.emplace(name, l);
    return l;
}

z3::expr_vector Families::all() const {
    z3::expr_vector out(ctx_);
    for (const auto& [name, l] : literals_) out.push_back(l);
    return out;
}

std::string Families::name_of(const z3::expr& literal) const {
    for (const auto& [name, l] : literals_)
        if (z3::eq(l, literal)) return name;
    return "";
}

z3::expr_vector vector_of(z3::context& ctx, const std::vector<z3::expr>& items) {
    z3::expr_vector v(ctx);
    for (const auto& e : items) v.push_back(e);
    return v;
}

z3::expr any_of(z3::context& ctx, const std::vector<z3::expr>& items) {
    if (items.empty()) return ctx.bool_val(false);
    return z3::mk_or(vector_of(ctx, items));
}

z3::expr at_most_one(z3::context& ctx, const std::vector<z3::expr>& items) {
    if (items.size() < 2) return ctx.bool_val(true);
    return z3::atmost(vector_of(ctx, items), 1);
}

z3::expr exactly_one(z3::context& ctx, const std::vector<z3::expr>& items) {
    if (items.empty()) return ctx.bool_val(false);
    auto v = vector_of(ctx, items);
    return z3::atmost(v, 1) && z3::mk_or(v);
}

z3::params solver_params(z3::context& ctx, unsigned seed) {
    z3::params p(ctx);
    p.set("random_seed", seed);
    p.set("relevancy", 0u);
    return p;
}

const char* backend_name(Backend backend) { return backend == Backend::Smt ? "smt" : "sat"; }

Backend backend_from_name(const std::string& name, const std::string& step) {
    if (name == "smt") return Backend::Smt;
    if (name == "sat") return Backend::Sat;
    throw std::runtime_error("unknown solver '" + name + "' for the " + step + " step: a step runs on smt or sat");
}

z3::solver new_solver(z3::context& ctx, Backend backend, unsigned seed) {
    if (backend == Backend::Smt) {
        z3::solver s(ctx);
        s.set(solver_params(ctx, seed));
        return s;
    }
    z3::solver s(ctx, "QF_FD");
    z3::params p(ctx);
    p.set("random_seed", seed);
    s.set(p);
    return s;
}

z3::check_result check(z3::solver& solver, const z3::expr_vector& assumptions, Budget& budget, std::uint64_t cap) {
    std::uint64_t allowed = budget.left();
    if (cap > 0) allowed = std::min(allowed, cap);
    allowed = std::min<std::uint64_t>(allowed, 4000000000u);
    if (allowed == 0) return z3::unknown;
    z3::params p(solver.ctx());
    p.set("rlimit", static_cast<unsigned>(allowed));
    solver.set(p);
    std::uint64_t before = rlimit_count(solver.statistics());
    z3::check_result r = solver.check(assumptions);
    budget.spent += rlimit_count(solver.statistics()) - before;
    return r;
}

}  // namespace agmat
