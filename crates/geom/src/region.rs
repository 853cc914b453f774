//! Manhattan booleans on rectangles by coordinate compression: enough for cell-sized layouts.

use crate::Rect;

/// A grid over the distinct x and y edges of a set of rectangles; each grid tile holds a bit mask
/// of the inputs (by index < 64) that cover it.
pub struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    mask: Vec<u64>,
}

impl Grid {
    pub fn new(items: &[(usize, Rect)]) -> Grid {
        let mut xs: Vec<i64> = items.iter().flat_map(|(_, r)| [r.x0, r.x1]).collect();
        let mut ys: Vec<i64> = items.iter().flat_map(|(_, r)| [r.y0, r.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let nx = xs.len().saturating_sub(1);
        let ny = ys.len().saturating_sub(1);
        let mut mask = vec![0u64; nx * ny];
        for (k, r) in items {
            assert!(*k < 64);
            let i0 = xs.binary_search(&r.x0).unwrap();
            let i1 = xs.binary_search(&r.x1).unwrap();
            let j0 = ys.binary_search(&r.y0).unwrap();
            let j1 = ys.binary_search(&r.y1).unwrap();
            for j in j0..j1 {
                for i in i0..i1 {
                    mask[j * nx + i] |= 1u64 << k;
                }
            }
        }
        Grid { xs, ys, mask }
    }

    /// Rectangles covering exactly the tiles where `pred(mask)` holds: maximal horizontal runs,
    /// then runs with equal x extents merged upward.
    pub fn rects_where(&self, pred: impl Fn(u64) -> bool) -> Vec<Rect> {
        let nx = self.xs.len().saturating_sub(1);
        let ny = self.ys.len().saturating_sub(1);
        let mut rows: Vec<Vec<(i64, i64)>> = Vec::with_capacity(ny);
        for j in 0..ny {
            let mut runs = Vec::new();
            let mut i = 0;
            while i < nx {
                if pred(self.mask[j * nx + i]) {
                    let s = i;
                    while i < nx && pred(self.mask[j * nx + i]) {
                        i += 1;
                    }
                    runs.push((self.xs[s], self.xs[i]));
                } else {
                    i += 1;
                }
            }
            rows.push(runs);
        }
        // Merge vertically: an open rectangle continues while the next row has the same run.
        let mut out = Vec::new();
        let mut open: Vec<(i64, i64, i64)> = Vec::new(); // (x0, x1, y0)
        for j in 0..ny {
            let mut next_open = Vec::new();
            for &(a, b) in &rows[j] {
                if let Some(pos) = open.iter().position(|o| o.0 == a && o.1 == b) {
                    next_open.push(open.remove(pos));
                } else {
                    next_open.push((a, b, self.ys[j]));
                }
            }
            for o in open.drain(..) {
                out.push(Rect::new(o.0, o.2, o.1, self.ys[j]));
            }
            open = next_open;
        }
        for o in open {
            out.push(Rect::new(o.0, o.2, o.1, self.ys[ny]));
        }
        out.sort();
        out
    }

    /// The mask of the tile holding point (x, y), 0 outside the grid.
    pub fn mask_at(&self, x: i64, y: i64) -> u64 {
        let nx = self.xs.len().saturating_sub(1);
        let i = self.xs.partition_point(|&v| v <= x);
        let j = self.ys.partition_point(|&v| v <= y);
        if i == 0 || j == 0 || i > nx || j >= self.ys.len() {
            return 0;
        }
        self.mask[(j - 1) * nx + (i - 1)]
    }

    /// Area covered where `pred` holds.
    pub fn area_where(&self, pred: impl Fn(u64) -> bool) -> i64 {
        self.rects_where(pred).iter().map(|r| r.area()).sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn and_not_of_two_rects() {
        let g = Grid::new(&[(0, Rect::new(0, 0, 10, 10)), (1, Rect::new(5, 5, 15, 15))]);
        let a_not_b = g.rects_where(|m| m & 1 != 0 && m & 2 == 0);
        assert_eq!(a_not_b.iter().map(|r| r.area()).sum::<i64>(), 75);
        let both = g.rects_where(|m| m == 3);
        assert_eq!(both, vec![Rect::new(5, 5, 10, 10)]);
    }
    #[test]
    fn an_l_shaped_polygon_becomes_rectangles_of_its_area() {
        let p = crate::Polygon { pts: vec![(0, 0), (500, 0), (500, 200), (200, 200), (200, 400), (0, 400)] };
        let rs = p.to_rects();
        assert_eq!(rs.iter().map(|r| r.area()).sum::<i64>(), 500 * 200 + 200 * 200);
    }
}
