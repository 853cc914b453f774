//! SKY130 layers as the kit names them, with the kit's GDS layer and datatype numbers.

/// A drawing, pin or label layer of SKY130, named as the kit names it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    NwellPin,
    NwellLabel,
    Pwell,
    PwellPin,
    PwellLabel,
    Diff,
    Tap,
    Poly,
    Licon1,
    Li1,
    Li1Pin,
    Li1Label,
    Mcon,
    Met1,
    Met1Pin,
    Met1Label,
    Via,
    Met2,
    Met2Pin,
    Met2Label,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    AreaidSc,
    PrBoundary,
}

/// Every layer, in a fixed order.
pub const ALL: [Layer; 27] = [
    Layer::Nwell,
    Layer::NwellPin,
    Layer::NwellLabel,
    Layer::Pwell,
    Layer::PwellPin,
    Layer::PwellLabel,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Licon1,
    Layer::Li1,
    Layer::Li1Pin,
    Layer::Li1Label,
    Layer::Mcon,
    Layer::Met1,
    Layer::Met1Pin,
    Layer::Met1Label,
    Layer::Via,
    Layer::Met2,
    Layer::Met2Pin,
    Layer::Met2Label,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvtp,
    Layer::Npc,
    Layer::AreaidSc,
    Layer::PrBoundary,
];

impl Layer {
    /// The kit's name of the layer and purpose (`li1.pin`, `met1`, `areaid.sc`).
    pub fn name(self) -> &'static str {
        use Layer::*;
        match self {
            Nwell => "nwell",
            NwellPin => "nwell.pin",
            NwellLabel => "nwell.label",
            Pwell => "pwell",
            PwellPin => "pwell.pin",
            PwellLabel => "pwell.label",
            Diff => "diff",
            Tap => "tap",
            Poly => "poly",
            Licon1 => "licon1",
            Li1 => "li1",
            Li1Pin => "li1.pin",
            Li1Label => "li1.label",
            Mcon => "mcon",
            Met1 => "met1",
            Met1Pin => "met1.pin",
            Met1Label => "met1.label",
            Via => "via",
            Met2 => "met2",
            Met2Pin => "met2.pin",
            Met2Label => "met2.label",
            Nsdm => "nsdm",
            Psdm => "psdm",
            Hvtp => "hvtp",
            Npc => "npc",
            AreaidSc => "areaid.sc",
            PrBoundary => "prBoundary",
        }
    }

    /// The kit's GDS layer and datatype.
    pub fn gds(self) -> (i16, i16) {
        use Layer::*;
        match self {
            Nwell => (64, 20),
            NwellPin => (64, 16),
            NwellLabel => (64, 5),
            Pwell => (64, 44),
            PwellPin => (122, 16),
            PwellLabel => (64, 59),
            Diff => (65, 20),
            Tap => (65, 44),
            Poly => (66, 20),
            Licon1 => (66, 44),
            Li1 => (67, 20),
            Li1Pin => (67, 16),
            Li1Label => (67, 5),
            Mcon => (67, 44),
            Met1 => (68, 20),
            Met1Pin => (68, 16),
            Met1Label => (68, 5),
            Via => (68, 44),
            Met2 => (69, 20),
            Met2Pin => (69, 16),
            Met2Label => (69, 5),
            Nsdm => (93, 44),
            Psdm => (94, 20),
            Hvtp => (78, 44),
            Npc => (95, 20),
            AreaidSc => (81, 4),
            PrBoundary => (235, 4),
        }
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        ALL.iter().copied().find(|l| l.name() == name)
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        ALL.iter().copied().find(|l| l.gds() == (layer, datatype))
    }

    /// The drawing layer that a pin or label purpose belongs to.
    pub fn drawing(self) -> Layer {
        use Layer::*;
        match self {
            NwellPin | NwellLabel => Nwell,
            PwellPin | PwellLabel => Pwell,
            Li1Pin | Li1Label => Li1,
            Met1Pin | Met1Label => Met1,
            Met2Pin | Met2Label => Met2,
            other => other,
        }
    }

    /// The pin purpose of a drawing layer, where the kit has one.
    pub fn pin(self) -> Option<Layer> {
        use Layer::*;
        match self {
            Nwell => Some(NwellPin),
            Pwell => Some(PwellPin),
            Li1 => Some(Li1Pin),
            Met1 => Some(Met1Pin),
            Met2 => Some(Met2Pin),
            _ => None,
        }
    }

    /// The label purpose of a drawing layer, where the kit has one.
    pub fn label(self) -> Option<Layer> {
        use Layer::*;
        match self {
            Nwell => Some(NwellLabel),
            Pwell => Some(PwellLabel),
            Li1 => Some(Li1Label),
            Met1 => Some(Met1Label),
            Met2 => Some(Met2Label),
            _ => None,
        }
    }

    /// The routing layer's name in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        use Layer::*;
        match self.drawing() {
            Li1 => Some("li1"),
            Met1 => Some("met1"),
            Met2 => Some("met2"),
            Mcon => Some("mcon"),
            Via => Some("via"),
            Nwell => Some("nwell"),
            Pwell => Some("pwell"),
            _ => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn names_and_numbers_are_unique_and_round_trip() {
        for l in ALL {
            assert_eq!(Layer::from_name(l.name()), Some(l));
            assert_eq!(Layer::from_gds(l.gds().0, l.gds().1), Some(l), "{}", l.name());
        }
    }
    #[test]
    fn kit_numbers_of_the_spine_layers() {
        assert_eq!(Layer::Li1.gds(), (67, 20));
        assert_eq!(Layer::AreaidSc.gds(), (81, 4));
        assert_eq!(Layer::Nsdm.gds(), (93, 44));
        assert_eq!(Layer::Psdm.gds(), (94, 20));
        assert_eq!(Layer::Licon1.gds(), (66, 44));
        assert_eq!(Layer::PrBoundary.gds(), (235, 4));
    }
}
