use crate::tech::GRID;

/// A point in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle in nm, with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centered(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|value| value % GRID == 0)
    }

    /// The bounding box of a set of rectangles, or None for an empty set.
    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc: Option<Rect>, rect| match acc {
            None => Some(*rect),
            Some(bbox) => Some(bbox.union(rect)),
        })
    }
}

/// Rounds down to the manufacturing grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the manufacturing grid.
pub fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

/// A length in nm written in um as SPICE reads it, without trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, nm % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Places as many cuts of `size` at `space` as fit between `start` and `end`, centred.
/// Returns the lower edge of each cut, on the grid.
pub fn cut_row(start: i64, end: i64, size: i64, space: i64) -> Vec<i64> {
    let room = end - start;
    if room < size {
        return Vec::new();
    }
    let count = (room - size) / (size + space) + 1;
    let span = count * size + (count - 1) * space;
    let first = snap_down(start + (room - span) / 2);
    (0..count).map(|index| first + index * (size + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_row_centres_and_stays_inside() {
        let cuts = cut_row(40, 6000 - 40, 170, 170);
        assert_eq!(cuts.len(), 17);
        assert!(cuts[0] >= 40 && cuts[16] + 170 <= 5960);
        assert!(cuts.iter().all(|edge| edge % GRID == 0));
    }

    #[test]
    fn cut_row_too_short_is_empty() {
        assert!(cut_row(0, 160, 170, 170).is_empty());
        assert_eq!(cut_row(0, 170, 170, 170), vec![0]);
    }

    #[test]
    fn snapping() {
        assert_eq!(snap_down(127), 125);
        assert_eq!(snap_down(-3), -5);
        assert_eq!(snap_up(126), 130);
        assert_eq!(snap_up(-3), 0);
    }
}
