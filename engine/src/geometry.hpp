#pragma once

#include <algorithm>
#include <cstdint>
#include <tuple>
#include <string>
#include <vector>

namespace agmat {

// Integer nanometres throughout, so every shape sits on the 5 nm drawing grid.
using Coord = std::int64_t;

enum class Layer { Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, NWell, prBoundary, Count };

const char* layer_name(Layer layer);
// Cut layers, whose shapes stay apart even on one net
inline bool is_cut(Layer layer) { return layer == Layer::Cont || layer == Layer::Via1; }
Layer layer_from_name(const std::string& name);

struct Rect {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;

    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    Coord area_nm2() const { return width() * height(); }
    bool empty() const { return x2 <= x1 || y2 <= y1; }
    Rect moved(Coord dx, Coord dy) const { return {x1 + dx, y1 + dy, x2 + dx, y2 + dy}; }
    bool contains(const Rect& o) const { return o.x1 >= x1 && o.y1 >= y1 && o.x2 <= x2 && o.y2 <= y2; }
    bool operator==(const Rect& o) const { return x1 == o.x1 && y1 == o.y1 && x2 == o.x2 && y2 == o.y2; }
    bool operator<(const Rect& o) const {
        return std::tie(x1, y1, x2, y2) < std::tie(o.x1, o.y1, o.x2, o.y2);
    }
};

inline Rect centred(Coord cx, Coord cy, Coord half_w, Coord half_h) {
    return {cx - half_w, cy - half_h, cx + half_w, cy + half_h};
}

// Gaps along each axis; negative where the projections overlap.
inline Coord gap_x(const Rect& a, const Rect& b) { return std::max(a.x1, b.x1) - std::min(a.x2, b.x2); }
inline Coord gap_y(const Rect& a, const Rect& b) { return std::max(a.y1, b.y1) - std::min(a.y2, b.y2); }

// Shapes that overlap or share an edge of positive length are one piece of metal.
bool joined(const Rect& a, const Rect& b);

// Squared Euclidean distance between the rectangles, 0 where they touch or overlap.
std::int64_t distance2(const Rect& a, const Rect& b);

// Closer than `space` without being joined: a spacing or notch fault between the two.
bool too_close(const Rect& a, const Rect& b, Coord space);

// The rectangle between two separated shapes, the region that a third shape must fill to join them.
Rect bridge(const Rect& a, const Rect& b);

// Area of a union of rectangles.
std::int64_t union_area(const std::vector<Rect>& rects);

Coord snap_up(Coord value, Coord step);
Coord snap_down(Coord value, Coord step);

}  // namespace agmat
